import json
import shutil
from pathlib import Path

import pytest

from matchslice import ROOT, MatchsliceError
from matchslice.cdl import read_cdl
from matchslice.source import load, read

CASES = Path(__file__).parent / "cases" / "source"


def tiny(json_name="tiny.json", cdl_name="tiny.cdl"):
    return load("tiny", CASES / json_name, CASES / cdl_name)


def refused(json_name="tiny.json", cdl_name="tiny.cdl") -> str:
    with pytest.raises(MatchsliceError) as error:
        tiny(json_name, cdl_name)
    return str(error.value)


def test_clean_pair_takes_sizes_from_cdl_and_places_from_source():
    source = tiny()
    assert source.source_cell == "tiny_src"
    assert source.ports == ("A", "Y", "VDD", "VSS")
    assert [device.name for device in source.devices] == ["inv_n", "inv_p", "keep"]

    keeper = source.devices[-1]
    assert keeper.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert (keeper.w, keeper.l, keeper.x, keeper.row) == (0.42, 0.5, 1.335, "p")
    # inv_n lists drain and source the other way round from the CDL, which is the same device
    assert tiny().devices[0].terminals["sd1"] == "VSS"


def test_devices_sorted_by_x_whatever_the_record_order():
    assert [device.name for device in tiny("keeper_first.json").devices] == [
        "keep", "inv_n", "inv_p",
    ]


def test_terminal_net_differs():
    message = refused("net_differs.json")
    assert "device inv_n" in message and "gate is Y in the source, A in the CDL" in message


def test_drain_net_differs():
    message = refused("drain_differs.json")
    assert "device inv_p" in message and "source and drain are A VDD in the source" in message


def test_bulk_differs():
    assert "bulk is VDD in the source, VSS in the CDL" in refused("bulk_differs.json")


def test_polarity_differs():
    message = refused("polarity_differs.json")
    assert "device inv_n" in message and "polarity differs, source pfet" in message


def test_device_missing_from_source():
    assert "device keep is in the CDL but not in the source" in refused("missing_in_source.json")


def test_device_missing_from_cdl():
    assert "device spare is in the source but not in the CDL" in refused("extra_in_source.json")


def test_every_difference_in_one_error():
    message = refused("net_differs.json", "short_l.cdl")
    assert "gate is Y" in message and "l 0.14 is under 0.15" in message


def test_bad_model():
    message = refused(cdl_name="bad_model.cdl")
    assert "device keep" in message and "model sky130_fd_pr__nfet_01v8_lvt is not one of" in message


def test_nfet_just_under_minimum_width():
    message = refused(cdl_name="narrow_nfet.cdl")
    assert "device inv_n" in message and "nfet w 0.41 is under 0.42" in message


def test_narrow_pfet_is_allowed():
    assert tiny(cdl_name="narrow_pfet.cdl").devices[-1].w == 0.36


def test_length_just_under_minimum():
    message = refused(cdl_name="short_l.cdl")
    assert "device inv_n" in message and "l 0.14 is under 0.15" in message


def test_cdl_device_with_five_nets():
    assert "device keep" in refused(cdl_name="extra_net.cdl")


def test_garbled_cdl_line():
    assert "garbled.cdl:6: w=0.4x2 is not a number" in refused(cdl_name="garbled.cdl")
    assert "garbled_card.cdl:3: garbled line: Rload Y VSS 1k" in refused(cdl_name="garbled_card.cdl")


def test_garbled_json():
    assert "garbled.json:2: not JSON" in refused("garbled.json")


def test_json_missing_a_terminal():
    assert "devices[0] terminals: key 'gate' missing" in refused("no_gate.json")


def test_missing_json():
    assert "absent.json: source record missing" in refused("absent.json")


def test_missing_subcircuit():
    with pytest.raises(MatchsliceError, match="no subcircuit other"):
        load("other", CASES / "tiny.json", CASES / "tiny.cdl")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from matchslice.source import build

    name = "ms_psbuf_2"
    root = tmp_path_factory.mktemp("source")
    (root / "cells" / name).mkdir(parents=True)
    for file in ("source.py", f"{name}.cdl"):
        shutil.copy(ROOT / "cells" / name / file, root / "cells" / name / file)
    return name, root, build(name, root / "cells", root / "build" / "source")


def test_built_source_matches_cdl(built):
    name, root, record = built
    out = root / "build" / "source"
    assert sorted(path.name for path in out.iterdir()) == [
        f"{name}.gds", f"{name}.json", f"{name}.spice",
    ]
    assert json.loads((out / f"{name}.json").read_text()) == record
    assert (out / f"{name}.spice").read_text().startswith(f".subckt {name}_src vdd vss A X\n")

    cdl = read_cdl(root / "cells" / name / f"{name}.cdl")[name]
    assert {device["name"] for device in record["devices"]} == {
        instance.device for instance in cdl.instances
    }
    source = read(name, root / "cells", root / "build" / "source")
    assert len(source.devices) == 22
    xs = [device.x for device in source.devices]
    assert xs == sorted(xs) and len(set(xs)) == 12


def test_alike_devices_sized_alike_pass():
    source = load("alike", CASES / "alike.json", CASES / "alike.cdl")
    assert [device.name for device in source.devices] == ["pull_down_a", "pull_up", "pull_down_b"]


def test_alike_devices_sized_differently_are_refused_naming_both():
    with pytest.raises(MatchsliceError, match="devices pull_down_a and pull_down_b cannot be told apart"):
        load("alike", CASES / "alike.json", CASES / "alike_unequal.cdl")


STOCK = Path(__file__).parent / "cases" / "stock"
STOCK_DEVICES = {"inv_x1": 2, "nand2_x1": 4, "mux2_x1": 12, "xor2_x0": 12, "and21nor_x0": 6, "dff_x1": 24}


@pytest.fixture(scope="module")
def stock(tmp_path_factory):
    from matchslice.source import build, factory

    out = tmp_path_factory.mktemp("stock")
    fab = factory()
    records = {name: build(name, STOCK, out, fab=fab) for name in STOCK_DEVICES}
    return fab, out, records


def test_stock_cells_read_from_the_placed_layout(stock):
    _, out, records = stock
    for name, count in STOCK_DEVICES.items():
        assert records[name]["source_cell"] == f"{name}_src"
        source = read(name, STOCK, out)
        assert len(source.devices) == count
        xs = [device.x for device in source.devices]
        assert xs == sorted(xs)


def test_transmission_gates_keep_their_gate_nets(stock):
    _, out, _ = stock
    devices = {device.name: device for device in read("mux2_x1", STOCK, out).devices}
    assert devices["cmd_n_npass"].x == devices["cmd_ppass"].x < devices["cmd_npass"].x == devices["cmd_n_ppass"].x
    assert devices["cmd_n_npass"].terminals["gate"] == devices["cmd_n_ppass"].terminals["gate"] == "cmd_n"
    assert devices["cmd_ppass"].terminals["gate"] == devices["cmd_npass"].terminals["gate"] == "cmd"


def test_parallel_fingers_are_marked_alike(stock):
    from matchslice.source import _record

    fab, _, _ = stock
    record = _record("inv_x2", fab.inv(drive=2))
    pull_downs = [device for device in record["devices"] if device["row"] == "n"]
    assert len(pull_downs) == 2
    assert all(sorted(device["alike"]) == sorted(d["name"] for d in pull_downs) for device in pull_downs)
    assert pull_downs[0]["x"] < pull_downs[1]["x"]


def test_channel_missing_from_the_layout_is_refused(stock, monkeypatch):
    from matchslice import source

    fab, _, _ = stock
    found = source.channels(fab.nand(drive=1, inputs=2))
    monkeypatch.setattr(source, "channels", lambda cell: found[1:])
    with pytest.raises(MatchsliceError, match="layout and circuit differ"):
        source._record("nand2_x1", fab.nand(drive=1, inputs=2))
