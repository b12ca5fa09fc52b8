import json
from pathlib import Path

import pytest

from matchslice import ROOT
from matchslice.bench import Case, direction
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, glitch, ngspice
from matchslice.characterize.dut import read_dut
from matchslice.characterize.edges import Arc, grid

RUNS = ROOT / "build" / "signoff" / "central" / "spec" / "psglitch"
EXTRACTED = ROOT / "build" / "extracted"


def run_folder(corner):
    found = sorted(RUNS.glob(f"{corner}*/psglitch.json"))
    if not found:
        pytest.fail(f"no psglitch run at {corner} under {RUNS}; run make and signoff run signoff/central.toml first")
    return found[0].parent


def kit_pulses(kit, slice_name, corner_name, tmp_path):
    """The kit cell through the trains that psglitch ran on each input of the slice, at each point and side state the
    record gives, in trains and on a settled slice: {(arrangement, input, kind, slew index, side state): (train,
    [(width, expansion)])}. The kit cell is one bit, so a stagger has nothing to move it against."""
    folder = run_folder(corner_name)
    record = json.loads((folder / "psglitch.json").read_text())
    if slice_name not in record["slices"]:
        pytest.fail(f"{folder / 'psglitch.json'} holds no {slice_name}; the psglitch bench lists it among its cells")
    corner = {corner.name: corner for corner in config.read_corners()}[corner_name]
    points = {(point.slew_index, point.load_index): point for point in grid(config.read_settings())}
    header = (folder / "header.spice").read_text() + f".option {ngspice.OPTIONS}\n"
    netlist = EXTRACTED / f"{kit}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make extracts it with signoff/kit.toml")
    dut = read_dut(netlist, kit)
    function = cell_of_slice(slice_name).function("X")

    runs = []
    arrangements = record["slices"][slice_name]
    assert list(arrangements) == ["trains", "settled"]
    for arrangement, ports in arrangements.items():
        for port, kinds in ports.items():
            for kind, entries in kinds.items():
                assert sum(entry["sets"] for entry in entries) == 1
                for index, entry in enumerate(entries):
                    widths = tuple(width for width, _ in entry["bits"]["0"]["samples"])
                    assert len(widths) >= (3 if arrangement == "trains" else 2)
                    held = tuple(entry["held"].items())
                    rises = direction(function, Case("", port, "X", held), 0)
                    arc = Arc(port, "X", "positive_unate" if rises else "negative_unate", held)
                    point = points[(entry["slew_index"], entry["load_index"])]
                    train = glitch.Train(point, kind == "high", widths, entry["reset"], entry["reference"], period=entry["period"])
                    deck = glitch.deck(dut, corner, arc, [train], f"{kit} {arrangement} {port} {kind} {index}",
                                       tmp_path / arrangement / port / kind / str(index), header=header)
                    runs.append(((arrangement, port, kind, point.slew_index, held), arc, train, deck))
    ngspice.run([deck for *_, deck in runs], 2)

    found = {}
    for key, arc, train, deck in runs:
        outputs = glitch.output_widths(Path(deck.folder) / "pulses.txt", [train], arc, corner.vdd, deck.name)[0]
        offset = glitch.offset(train.reference, outputs[0])
        found[key] = (train, glitch.expansions(train.widths, outputs[1:], offset))
    return found


def check_no_expansion(kit, found, corner_name, kept=None):
    """A plain cell keeps the widest pulses, kept of them in each arrangement or all from the Liberty value up,
    within a tenth either way, and widens no pulse past a tenth. Narrower pulses it may narrow or lose into 80 fF,
    which is no expansion."""
    for (arrangement, port, kind, _, _), (train, samples) in found.items():
        for index, (width, expansion) in enumerate(samples):
            where = f"{kind} pulse of {width * 1e12:.1f} ps on {port} at {train.point.slew * 1e12:.0f} ps and {corner_name}, {arrangement}"
            if index < (len(samples) - 1 if kept is None else kept[arrangement]):
                assert expansion is not None, f"{kit} loses a {where}"
                assert abs(expansion) <= width / 10, f"{kit} changes a {where} by {expansion * 1e12:.1f} ps"
            assert expansion is None or expansion <= width / 10, f"{kit} widens a {where} by {expansion * 1e12:.1f} ps"


@pytest.mark.built
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_buf_2_shows_no_expansion_at_any_width_psglitch_tries(corner_name, tmp_path):
    """sky130_fd_sc_hd__buf_2 through the bench's own trains and measures."""
    found = kit_pulses("sky130_fd_sc_hd__buf_2", "ms_psbuf_2_s4", corner_name, tmp_path)
    assert {key[1] for key in found} == {"A"}
    check_no_expansion("buf_2", found, corner_name)


@pytest.mark.built
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_mux2_1_shows_no_expansion_at_any_width_psglitch_tries(corner_name, tmp_path):
    """sky130_fd_sc_hd__mux2_1 through the trains of each input of ms_psmux2_1_s4, A0, A1 and S, at each point and
    side state that psglitch drove. The kit's S reaches X through its own inverter, whose skew the
    reference pulse's offset takes out. mux2_1 drives 80 fF too weakly to reach the far rail within a nanosecond, so
    it narrows pulses from about 1.1 ns down by more than a tenth; only the two widest pulses of the trains are held
    both ways, and on a settled slice, where the Liberty value is the widest, none is."""
    found = kit_pulses("sky130_fd_sc_hd__mux2_1", "ms_psmux2_1_s4", corner_name, tmp_path)
    assert {key[:3] for key in found} == {(arrangement, port, kind) for arrangement in ("trains", "settled") for port in ("A0", "A1", "S")
                                          for kind in ("high", "low")}
    check_no_expansion("mux2_1", found, corner_name, kept={"trains": 2, "settled": 0})
