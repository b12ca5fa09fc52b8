import re
import subprocess
import sys
from pathlib import Path

import pytest

from matchslice import MatchsliceError, ROOT
from matchslice.checks import tracks

LEF = Path(__file__).parent / "cases" / "lef"
CELL = Path(__file__).parent / "cases" / "cell"
BUFFER = CELL / "psbuf_s4.toml"
FLOP = CELL / "dff_s4.toml"


def run(lef, cell):
    return tracks.check_files(lef, cell)


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def failures_of(tmp_path, source, old, new, cell):
    return run(edited(tmp_path, source, old, new), cell)[1]


def test_good_buffer_slice_passes():
    report, failures = run(LEF / "good.lef", BUFFER)
    assert failures == []
    assert len(report) == 10
    assert report[0].startswith("A[0] met2 track 1 x 0.690")


def test_good_spine_slice_passes():
    report, failures = run(LEF / "good_spine.lef", FLOP)
    assert failures == []
    assert any(line.startswith("CLK met2 track 3 x 1.610") for line in report)


def test_pin_off_its_track_fails():
    _, failures = run(LEF / "off_track.lef", BUFFER)
    assert len(failures) == 1
    assert re.search(r"off_track.lef:23: PIN A\[1\]: centre x 0.695 um is \+0.005 um off track 1",
                     failures[0])


@pytest.mark.parametrize("x1, x2, passes", [
    ("0.551", "0.831", True),
    ("0.549", "0.829", True),
    ("0.552", "0.832", False),
    ("0.548", "0.828", False),
])
def test_track_tolerance_both_sides(tmp_path, x1, x2, passes):
    failures = failures_of(tmp_path, LEF / "good.lef", "RECT 0.550 5.100 0.830 6.120 ;",
                           f"RECT {x1} 5.100 {x2} 6.120 ;", BUFFER)
    assert (failures == []) == passes


def test_pin_on_the_wrong_spine_track_fails():
    _, failures = run(LEF / "wrong_spine.lef", FLOP)
    assert failures == [f"{LEF / 'wrong_spine.lef'}:47: PIN CLK: on track 4, "
                        f"spine CLK is reserved track 3"]


def test_signal_pin_on_a_spine_track_fails():
    _, failures = run(LEF / "on_spine_track.lef", FLOP)
    assert len(failures) == 1
    assert "PIN D[2]: on track 3, reserved for spine CLK" in failures[0]


def test_spine_near_the_slice_edge_fails():
    _, failures = run(LEF / "spine_at_edge.lef", FLOP)
    assert len(failures) == 1
    assert "PIN CLK: y 0.100 to 16.180 um comes within 0.14 um" in failures[0]


@pytest.mark.parametrize("y2, passes", [("16.180", True), ("16.190", False)])
def test_spine_top_margin(tmp_path, y2, passes):
    failures = failures_of(tmp_path, LEF / "good_spine.lef", "RECT 1.470 0.140 1.750 16.180 ;",
                           f"RECT 1.470 0.140 1.750 {y2} ;", FLOP)
    assert (failures == []) == passes


def test_missing_pin_section_is_an_error():
    with pytest.raises(MatchsliceError, match=r"missing_pin.lef: MACRO ms_psbuf_2_s4: no PIN section "
                                              r"for X\[2\], a port of cell ms_psbuf_2_s4"):
        run(LEF / "missing_pin.lef", BUFFER)


def test_missing_spine_port_is_an_error(tmp_path):
    text = (LEF / "good_spine.lef").read_text()
    start = text.index("  PIN CLK")
    end = text.index("  END CLK\n") + len("  END CLK\n")
    lef = tmp_path / "no_clk.lef"
    lef.write_text(text[:start] + text[end:])
    with pytest.raises(MatchsliceError, match="no PIN section for CLK"):
        run(lef, FLOP)


def test_missing_power_pin_is_an_error(tmp_path):
    text = (LEF / "good.lef").read_text()
    start = text.index("  PIN VDD")
    end = text.index("  END VDD\n") + len("  END VDD\n")
    lef = tmp_path / "no_vdd.lef"
    lef.write_text(text[:start] + text[end:])
    with pytest.raises(MatchsliceError, match="no PIN section for VDD"):
        run(lef, BUFFER)


def test_obstructions_are_read():
    macro = tracks.read_lef(LEF / "good.lef")["ms_psbuf_2_s4"]
    assert [(rect.layer, rect.x1, rect.y1, rect.x2, rect.y2, rect.line) for rect in macro.obstructions] == [
        ("li1", 0.0, 0.0, 5.52, 16.32, 99),
        ("met1", 0.0, 0.24, 5.52, 3.84, 101),
    ]


def test_garbled_obstruction_is_an_error(tmp_path):
    lef = edited(tmp_path, LEF / "good.lef", "RECT 0.000 0.240 5.520 3.840 ;", "RECT 0.000 0.240 5.520 ;")
    with pytest.raises(MatchsliceError, match=r"good.lef:101: garbled LEF line in MACRO ms_psbuf_2_s4"):
        tracks.read_lef(lef)


def test_garbled_lef_is_an_error():
    with pytest.raises(MatchsliceError, match=r"garbled.lef:15: garbled LEF line in PIN A\[0\]"):
        run(LEF / "garbled.lef", BUFFER)


@pytest.mark.parametrize("old, new", [
    ("  SIZE 5.520 BY 16.320 ;", "  SIZE 5.520 16.320 ;"),
    ("    USE SIGNAL ;\n    PORT\n      LAYER met2 ;\n        RECT 4.690 1.020",
     "    USE SIGNAL\n    PORT\n      LAYER met2 ;\n        RECT 4.690 1.020"),
    ("  END X[1]", "  END X[2]"),
    ("END LIBRARY", "END LIBRARY\nMACRO"),
    ("  CLASS BLOCK ;", "  CLASS BLOCK ;\n  RING 0 0 ;"),
])
def test_other_garbled_lines_are_errors(tmp_path, old, new):
    lef = edited(tmp_path, LEF / "good.lef", old, new)
    with pytest.raises(MatchsliceError, match="garbled LEF line"):
        run(lef, BUFFER)


def test_truncated_lef_is_an_error(tmp_path):
    text = (LEF / "good.lef").read_text()
    lef = tmp_path / "truncated.lef"
    lef.write_text(text[:text.index("  END A[2]")])
    with pytest.raises(MatchsliceError, match=r"ends inside PIN A\[2\]"):
        run(lef, BUFFER)


def test_too_short_pin_fails():
    _, failures = run(LEF / "short_pin.lef", BUFFER)
    assert len(failures) == 2
    assert "PIN X[3]: 0.450 um long, under the least pin length 0.68 um" in failures[1]
    assert "PIN X[3]: y 13.260 to 13.710 um holds no via2 on a met3 track" in failures[0]


# centred on the met3 track at 13.94 um, so only the length is at its limit
@pytest.mark.parametrize("y1, passes", [("13.600", True), ("13.605", False)])
def test_pin_length_limit(tmp_path, y1, passes):
    failures = failures_of(tmp_path, LEF / "good.lef", "RECT 4.690 13.260 4.970 14.280 ;",
                           f"RECT 4.690 {y1} 4.970 14.280 ;", BUFFER)
    assert (failures == []) == passes
    if not passes:
        assert len(failures) == 1 and "under the least pin length" in failures[0]


@pytest.mark.parametrize("x1, x2, passes", [("0.550", "0.830", True), ("0.5525", "0.8275", False)])
def test_pin_width_limit(tmp_path, x1, x2, passes):
    lef = edited(tmp_path, LEF / "good.lef", "RECT 0.550 1.020 0.830 2.040 ;",
                 f"RECT {x1} 1.020 {x2} 2.040 ;")
    _, failures = run(lef, BUFFER)
    assert (failures == []) == passes
    if not passes:
        assert failures == [f"{lef}:15: PIN A[0]: 0.275 um wide, under the least pin width 0.28 um"]


def test_narrow_spine_fails(tmp_path):
    failures = failures_of(tmp_path, LEF / "good_spine.lef", "RECT 1.470 0.140 1.750 16.180 ;",
                           "RECT 1.480 0.140 1.740 16.180 ;", FLOP)
    assert len(failures) == 1 and "PIN CLK: 0.260 um wide, under the least pin width" in failures[0]


# the met3 track at 13.94 um stands 0.185 um inside the lower end, then 0.005 um less
@pytest.mark.parametrize("y1, y2, passes", [("13.755", "14.435", True), ("13.760", "14.440", False)])
def test_via2_site_limit(tmp_path, y1, y2, passes):
    failures = failures_of(tmp_path, LEF / "good.lef", "RECT 4.690 13.260 4.970 14.280 ;",
                           f"RECT 4.690 {y1} 4.970 {y2} ;", BUFFER)
    assert (failures == []) == passes
    if not passes:
        assert len(failures) == 1
        assert "PIN X[3]: y 13.760 to 14.440 um holds no via2 on a met3 track" in failures[0]


def test_via2_sites_fall_on_met3_tracks_from_the_slice_edge():
    template = tracks.spec.load()
    assert template.via2_sites(1.02, 2.04) == (1.70,)
    assert template.via2_sites(1.515, 2.565) == (1.70, 2.38)
    assert template.via2_sites(1.02, 1.70) == ()
    assert template.via2_sites(0.155, 1.205) == (0.34, 1.02)


# X[0] moved to the track beside A[0], whose only via2 site is at 1.70 um
@pytest.mark.parametrize("y1, y2, passes", [
    ("1.020", "2.040", False),
    ("1.360", "2.380", False),
    ("1.700", "2.720", True),
    ("1.515", "2.565", True),
    ("1.355", "2.405", False),
])
def test_neighbour_pins_need_via2_sites_of_their_own(tmp_path, y1, y2, passes):
    lef = edited(tmp_path, LEF / "good.lef", "RECT 4.690 1.020 4.970 2.040 ;",
                 f"RECT 1.010 {y1} 1.290 {y2} ;")
    _, failures = run(lef, BUFFER)
    assert (failures == []) == passes
    if not passes:
        assert failures == [f"{lef}: pins A[0] (line 15), X[0] (line 47) cannot each take via2 on a met3 "
                            f"track of its own, their met3 pads would be under met3.2 apart"]


# the same pair with A[0] given the two sites, so the pin that yields comes second
def test_neighbour_pins_in_the_other_order(tmp_path):
    lef = edited(tmp_path, LEF / "good.lef", "RECT 4.690 1.020 4.970 2.040 ;", "RECT 1.010 1.020 1.290 2.040 ;")
    assert run(lef, BUFFER)[1] != []
    lef.write_text(lef.read_text().replace("RECT 0.550 1.020 0.830 2.040 ;", "RECT 0.550 1.515 0.830 2.565 ;"))
    assert run(lef, BUFFER)[1] == []


def test_pins_two_tracks_apart_share_a_via2_track(tmp_path):
    lef = edited(tmp_path, LEF / "good.lef", "RECT 4.690 1.020 4.970 2.040 ;", "RECT 1.470 1.020 1.750 2.040 ;")
    assert run(lef, BUFFER)[1] == []


def test_undecided_site_search_is_an_error(tmp_path, monkeypatch):
    lef = edited(tmp_path, LEF / "good.lef", "RECT 4.690 1.020 4.970 2.040 ;", "RECT 1.010 1.515 1.290 2.565 ;")
    monkeypatch.setattr(tracks, "SITE_SEARCH_LIMIT", 1)
    with pytest.raises(MatchsliceError, match="via2 site search gave up after 1 trials"):
        run(lef, BUFFER)


def test_unknown_layer_is_an_error():
    with pytest.raises(MatchsliceError, match=r"unknown_layer.lef:31: PIN A\[2\]: unknown layer met7"):
        run(LEF / "unknown_layer.lef", BUFFER)


def test_signal_pin_on_another_metal_fails():
    _, failures = run(LEF / "wrong_layer.lef", BUFFER)
    assert any("PIN X[0]: rectangle on met1, signal pins are on met2" in line for line in failures)


def test_pin_outside_its_bit_row_fails():
    _, failures = run(LEF / "outside_row.lef", BUFFER)
    assert len(failures) == 1
    assert "PIN A[1]: y 3.900 to 5.100 um leaves bit row 1" in failures[0]


@pytest.mark.parametrize("x1, x2, passes", [("0.080", "0.380", True), ("0.090", "0.390", False)])
def test_power_pin_off_its_track_fails(tmp_path, x1, x2, passes):
    failures = failures_of(tmp_path, LEF / "good.lef", "RECT 0.080 0.000 0.380 16.320 ;",
                           f"RECT {x1} 0.000 {x2} 16.320 ;", BUFFER)
    assert (failures == []) == passes


@pytest.mark.parametrize("old, new, passes", [
    ("RECT 0.080 0.000 0.380 16.320 ;", "RECT 0.080 0.000 0.380 16.320 ;", True),
    ("RECT 0.080 0.000 0.380 16.320 ;", "RECT 0.085 0.000 0.375 16.320 ;", False),
    ("RECT 5.140 0.000 5.440 16.320 ;", "RECT 5.145 0.000 5.435 16.320 ;", False),
])
def test_supply_strap_width(tmp_path, old, new, passes):
    failures = failures_of(tmp_path, LEF / "good.lef", old, new, BUFFER)
    assert (failures == []) == passes
    if not passes:
        assert len(failures) == 1 and "0.290 um wide, under the supply strap width 0.3 um" in failures[0]


def test_renamed_pin_is_an_error(tmp_path):
    lef = edited(tmp_path, LEF / "good.lef", "PIN A[3]\n", "PIN B[3]\n")
    lef.write_text(lef.read_text().replace("END A[3]", "END B[3]"))
    with pytest.raises(MatchsliceError, match=r"no PIN section for A\[3\]"):
        run(lef, BUFFER)


def test_extra_pin_fails(tmp_path):
    lef = edited(tmp_path, LEF / "good.lef", "  PIN VDD\n",
                 "  PIN EN\n    PORT\n      LAYER met2 ;\n        RECT 1.010 1.020 1.290 2.040 ;\n"
                 "    END\n  END EN\n  PIN VDD\n")
    _, failures = run(lef, BUFFER)
    assert any("PIN EN: not a port of cell ms_psbuf_2_s4" in line for line in failures)


@pytest.mark.parametrize("old, new, reason", [
    ("SIZE 5.520 BY 16.320", "SIZE 5.530 BY 16.320", "not a whole number of 0.46 um"),
    ("SIZE 5.520 BY 16.320", "SIZE 5.520 BY 16.330", "is not 4 bits of 4.08 um"),
])
def test_slice_outline(tmp_path, old, new, reason):
    failures = failures_of(tmp_path, LEF / "good.lef", old, new, BUFFER)
    assert any(reason in line for line in failures)


def test_wrong_macro_is_an_error():
    with pytest.raises(MatchsliceError, match="no MACRO ms_dff_1_s4"):
        run(LEF / "good.lef", FLOP)


def test_missing_lef_is_an_error(tmp_path):
    with pytest.raises(MatchsliceError, match="absent.lef: cannot read the LEF"):
        run(tmp_path / "absent.lef", BUFFER)


def test_missing_cell_record_is_an_error(tmp_path):
    with pytest.raises(MatchsliceError, match="absent.toml: cannot read the cell record"):
        run(LEF / "good.lef", tmp_path / "absent.toml")


def test_command_passes_on_good_lef():
    result = subprocess.run(
        [sys.executable, "-m", "matchslice.checks.tracks", str(LEF / "good.lef"), str(BUFFER)],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode == 0
    assert len(result.stdout.splitlines()) == 10


@pytest.mark.parametrize("lef, cell", [
    ("off_track.lef", BUFFER),
    ("wrong_spine.lef", FLOP),
    ("missing_pin.lef", BUFFER),
    ("garbled.lef", BUFFER),
    ("short_pin.lef", BUFFER),
    ("absent.lef", BUFFER),
])
def test_command_fails_on_bad_lef(lef, cell, capsys):
    assert tracks.main([str(LEF / lef), str(cell)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert lef in captured.err


def test_command_needs_two_arguments(capsys):
    assert tracks.main([str(LEF / "good.lef")]) == 1
    assert "usage" in capsys.readouterr().err


def test_power_strap_on_a_spine_track_fails(tmp_path):
    failures = failures_of(tmp_path, LEF / "good_spine.lef", "RECT 0.080 0.000 0.380 16.320 ;",
                           "RECT 1.460 0.000 1.760 16.320 ;", FLOP)
    assert any("PIN VSS: on track 3, reserved for spine CLK" in line for line in failures)


def test_spine_beyond_the_slice_fails(tmp_path):
    cell = tmp_path / "cell.toml"
    cell.write_text(FLOP.read_text().replace("CLK = 3", "CLK = 12"))
    failures = failures_of(tmp_path, LEF / "good_spine.lef", "RECT 1.470 0.140 1.750 16.180 ;",
                           "RECT 5.610 0.140 5.890 16.180 ;", cell)
    assert any("spine CLK on track 12, beyond the 12 tracks" in line for line in failures)
    assert any("PIN CLK: track 12 is outside the slice" in line for line in failures)


def test_pin_left_of_the_slice_fails(tmp_path):
    lef = edited(tmp_path, LEF / "good.lef", "RECT 0.550 1.020 0.830 2.040 ;",
                 "RECT -0.370 1.020 -0.090 2.040 ;")
    _, failures = run(lef, BUFFER)
    assert failures == [f"{lef}:15: PIN A[0]: track -1 is outside the slice"]


def test_polygon_pin_fails(tmp_path):
    failures = failures_of(tmp_path, LEF / "good.lef", "RECT 0.550 1.020 0.830 2.040 ;",
                           "POLYGON 0.550 1.020 0.830 1.020 0.830 2.040 0.550 2.040 ;", BUFFER)
    assert any("PIN A[0]: a polygon, pins are rectangles" in line for line in failures)
    assert any("PIN A[0]: no rectangle on met2" in line for line in failures)


def test_missing_size_is_an_error(tmp_path):
    lef = edited(tmp_path, LEF / "good.lef", "  SIZE 5.520 BY 16.320 ;\n", "")
    with pytest.raises(MatchsliceError, match="MACRO ms_psbuf_2_s4: no SIZE"):
        run(lef, BUFFER)


def test_slice_origin_shifts_the_tracks(tmp_path):
    # magic writes ORIGIN as the negated lower-left corner of the cell's box
    failures = failures_of(tmp_path, LEF / "good.lef", "ORIGIN 0.000 0.000 ;", "ORIGIN 0.005 0.000 ;", BUFFER)
    assert any("PIN A[0]: centre x 0.695 um is +0.005 um off track 1" in line for line in failures)
