from pathlib import Path

import pytest

from matchslice import MatchsliceError
from matchslice.cdl import read_cdl

CASES = Path(__file__).parent / "cases" / "cdl"


def test_library_with_include_and_continuations():
    subcircuits = read_cdl(CASES / "library.cdl")
    assert sorted(subcircuits) == ["buffer", "inverter"]

    buffer = subcircuits["buffer"]
    assert buffer.ports == ("A", "X", "VDD", "VSS")
    assert [instance.name for instance in buffer.instances] == ["Xfirst", "Mn", "Mp"]

    first = buffer.instance("first")
    assert first.model == "inverter" and first.nets == ("mid", "A", "VDD", "VSS")
    assert first.w is None and first.l is None

    pull_up = buffer.instance("p")
    assert pull_up.model == "sky130_fd_pr__pfet_01v8"
    assert pull_up.nets == ("X", "mid", "VDD", "VDD")
    assert (pull_up.w, pull_up.l, pull_up.params["m"]) == (1.26, 0.15, "2")
    assert pull_up.line == 8

    inverter = subcircuits["inverter"]
    assert inverter.file == CASES / "parts" / "inverter.cdl"
    assert inverter.instance("N").w == 0.42


@pytest.mark.parametrize("case, says", [
    ("no_ends.cdl", "no_ends.cdl:1: subcircuit one has no .ends"),
    ("stray_ends.cdl", "stray_ends.cdl:4: .ends without .subckt"),
    ("unknown_card.cdl", "unknown_card.cdl:3: garbled line: bogus card"),
    ("empty_value.cdl", "empty_value.cdl:2: garbled parameter 'l='"),
    ("mos_three_nets.cdl", "mos_three_nets.cdl:2: MOS Mn needs four nets"),
    ("orphan_continuation.cdl", "orphan_continuation.cdl:1: continuation line"),
    ("outside.cdl", "outside.cdl:1: instance outside a subcircuit"),
    ("missing_include.cdl", "missing_include.cdl:1: included file"),
    ("twice.cdl", "twice.cdl:3: device n appears twice"),
    ("absent.cdl", "absent.cdl: cannot read CDL"),
])
def test_garbled_input_names_file_and_line(case, says):
    with pytest.raises(MatchsliceError) as error:
        read_cdl(CASES / case)
    assert says in str(error.value)
