import json
from pathlib import Path

import pytest

from matchslice import ROOT
from matchslice.characterize import config, glitch, ngspice
from matchslice.characterize.dut import read_dut
from matchslice.characterize.edges import Arc, grid

RUNS = ROOT / "build" / "signoff" / "central" / "spec" / "psglitch"
KIT = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__buf_2.spice"


def run_folder(corner):
    found = sorted(RUNS.glob(f"{corner}*/psglitch.json"))
    if not found:
        pytest.fail(f"no psglitch run at {corner} under {RUNS}; run make and signoff run signoff/central.toml first")
    return found[0].parent


@pytest.mark.built
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_buf_2_shows_no_expansion_at_any_width_psglitch_tries(corner_name, tmp_path):
    """sky130_fd_sc_hd__buf_2 through the bench's own trains and measures. A plain buffer widens no pulse past a tenth,
    and from the Liberty value up it keeps every pulse within a tenth either way. Below that, at the short pulse,
    it may narrow or lose a pulse into 80 fF, which is no expansion."""
    folder = run_folder(corner_name)
    record = json.loads((folder / "psglitch.json").read_text())
    corner = {corner.name: corner for corner in config.read_corners()}[corner_name]
    points = {(point.slew_index, point.load_index): point for point in grid(config.read_settings())}
    header = (folder / "header.spice").read_text() + f".option {ngspice.OPTIONS}\n"
    if not KIT.is_file():
        pytest.fail(f"{KIT} is missing; make extracts it with signoff/kit.toml")
    dut = read_dut(KIT, "sky130_fd_sc_hd__buf_2")
    arc = Arc("A", "X")

    trains, decks = {}, []
    for kind, entry in record["slices"]["ms_psbuf_2_s4"].items():
        widths = tuple(width for width, _ in entry["bits"]["0"]["samples"])
        assert len(widths) >= 3
        point = points[(entry["slew_index"], entry["load_index"])]
        trains[kind] = glitch.Train(point, kind == "high", widths, entry["reset"], entry["reference"])
        decks.append(glitch.deck(dut, corner, arc, [trains[kind]], f"buf_2 {kind}", tmp_path / kind, header=header))
    ngspice.run(decks, 2)

    for deck, (kind, train) in zip(decks, trains.items()):
        outputs = glitch.output_widths(Path(deck.folder) / "pulses.txt", [train], arc, corner.vdd, deck.name)[0]
        offset = glitch.offset(train.reference, outputs[0])
        samples = glitch.expansions(train.widths, outputs[1:], offset)
        for width, expansion in samples[:-1]:
            assert expansion is not None, f"buf_2 loses a {kind} pulse of {width * 1e12:.1f} ps at {corner_name}"
            assert abs(expansion) <= width / 10, (
                f"buf_2 changes a {kind} pulse of {width * 1e12:.1f} ps by {expansion * 1e12:.1f} ps at {corner_name}")
        width, expansion = samples[-1]
        assert expansion is None or expansion <= width / 10, (
            f"buf_2 widens the short {kind} pulse of {width * 1e12:.1f} ps by {expansion * 1e12:.1f} ps at {corner_name}")
