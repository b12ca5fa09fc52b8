import klayout.db as db
import pytest

from matchslice import ROOT, MatchsliceError
from matchslice.checks import cover

CASES = ROOT / "tests" / "cases" / "cover"
CELL = "cover_case"

# one pin stub, one met2 jumper and one li1 strap, in um
SHAPES = [
    ("met2", (0.32, 1.0, 0.60, 1.68)),
    ("met2", (0.78, 0.5, 1.04, 2.0)),
    ("li1", (0.10, 0.3, 0.27, 1.5)),
]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, box in SHAPES:
        index = layout.layer(*cover.METAL_LAYERS[layer])
        cell.shapes(index).insert(db.DBox(*box))
    path = tmp_path_factory.mktemp("cover") / f"{CELL}.gds"
    layout.write(str(path))
    return path


def test_metal_under_pins_and_obstructions_passes(gds):
    report, failures = cover.check_files(gds, CASES / "covered.lef")
    assert failures == []
    assert report == [f"{CELL}: all drawn metal lies under a PIN or OBS"]


def test_origin_does_not_move_the_geometry(gds):
    _, failures = cover.check_files(gds, CASES / "shifted_origin.lef")
    assert failures == []


def test_strip_one_grid_step_wide_fails(gds):
    _, failures = cover.check_files(gds, CASES / "short_obstruction.lef")
    assert failures == [
        f"{CELL}: met2 at 0.780 0.500 0.785 2.000 is under no PIN or OBS",
        f"{CELL}: 0.0075 um2 of met2 uncovered",
    ]


def test_obstruction_on_another_layer_does_not_cover(gds):
    _, failures = cover.check_files(gds, CASES / "wrong_layer.lef")
    assert f"{CELL}: met2 at 0.780 0.500 1.040 2.000 is under no PIN or OBS" in failures


def test_command_fails_on_uncovered_metal(gds, capsys):
    assert cover.main([str(gds), str(CASES / "short_obstruction.lef")]) == 1
    assert "under no PIN or OBS" in capsys.readouterr().err
    assert cover.main([str(gds), str(CASES / "covered.lef")]) == 0


@pytest.mark.parametrize("case, message", [
    ("foreign_offset.lef", "FOREIGN cell at 0.5 0.0 N"),
    ("garbled_foreign.lef", "FOREIGN is not"),
    ("garbled.lef", "garbled LEF line"),
    ("other_macro.lef", "no cell cover_other"),
    ("no_macro.lef", "no MACRO"),
    ("missing.lef", "cannot read the LEF"),
])
def test_unusable_lef_is_an_error(gds, case, message):
    with pytest.raises(MatchsliceError, match=message):
        cover.check_files(gds, CASES / case)


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(MatchsliceError, match="no such GDS file"):
        cover.check_files(tmp_path / "absent.gds", CASES / "covered.lef")


def test_garbled_gds_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(MatchsliceError, match="cannot read the GDS"):
        cover.check_files(path, CASES / "covered.lef")


def test_command_reports_an_error_and_its_usage(capsys):
    assert cover.main([str(CASES / "covered.lef")]) == 1
    assert "usage" in capsys.readouterr().err
    assert cover.main(["absent.gds", str(CASES / "covered.lef")]) == 1
    assert "error: " in capsys.readouterr().err


@pytest.mark.built
def test_jumper_obstruction_cut_short_on_the_built_mux_fails(tmp_path):
    # the case of the lef-cover pending row: signoff 1.6c passes this LEF, counting whole pieces of metal
    lef = ROOT / "build" / "lef" / "mux2_x1_s4.lef"
    text = lef.read_text()
    obstruction = text[text.index("\n  OBS"):]
    met2 = obstruction[obstruction.index("LAYER met2"):]
    line = next(line for line in met2.splitlines() if line.strip().startswith("RECT"))
    x1, y1, x2, y2 = (float(word) for word in line.split()[1:5])
    assert (x1, y1, x2, y2) == (3.32, 13.10, 3.58, 14.78)
    cut = tmp_path / "mux2_x1_s4.lef"
    cut.write_text(text.replace(line, line.replace(f"{x1:.3f} ", f"{x1 + 0.09:.3f} ", 1), 1))

    _, failures = cover.check_files(ROOT / "build" / "gds" / "mux2_x1_s4.gds", cut)
    assert failures == [
        "mux2_x1_s4: met2 at 3.320 13.100 3.410 14.780 is under no PIN or OBS",
        "mux2_x1_s4: 0.1512 um2 of met2 uncovered",
    ]
    _, failures = cover.check_files(ROOT / "build" / "gds" / "mux2_x1_s4.gds", lef)
    assert failures == []
