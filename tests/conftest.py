from pathlib import Path

import pytest

from matchslice import ROOT
from matchslice.bench import load_script
from matchslice.cdl import read_cdl
from matchslice.source import Device

CASES = Path(__file__).parent / "cases"


def load_sizing_bench():
    return load_script("sizing")


def devices_from_columns(cdl_path, cell, columns_path):
    """Devices of CELL at the CDL's sizes, placed in the columns of a case file."""
    subcircuit = read_cdl(cdl_path)[cell]
    devices = []
    column = 0
    for line in Path(columns_path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        column += 1
        for name in line.split():
            if name == "-":
                continue
            instance = subcircuit.instance(name)
            drain, gate, source, bulk = instance.nets
            devices.append(Device(
                name, "n" if "nfet" in instance.model else "p", instance.model,
                instance.w, instance.l, float(column),
                {"sd1": drain, "gate": gate, "sd2": source, "bulk": bulk},
            ))
    return devices


@pytest.fixture
def psbuf_devices():
    return devices_from_columns(
        ROOT / "cells" / "ms_psbuf_2" / "ms_psbuf_2.cdl", "ms_psbuf_2",
        CASES / "retarget" / "ms_psbuf_2_columns.txt",
    )
