import pytest

from matchslice import MatchsliceError, cells

from conftest import CASES

CELL = CASES / "cell"
BUFFER = CELL / "psbuf_s4.toml"
FLOP = CELL / "dff_s4.toml"


def test_cell_record_reader():
    cell = cells.read_cell_slice(FLOP)
    assert cell == cells.CellSlice("ms_dff_1_s4", 4, ("D", "Q", "CLK"), {"CLK": 3})
    assert cell.buses == ("D", "Q")
    assert cells.read_cell_slice(BUFFER).spines == {}


@pytest.mark.parametrize("case, message", [
    ("unknown_key.toml", r"unknown_key.toml:5: key slice.spine: unknown key"),
    ("bad_spine_track.toml", r"bad_spine_track.toml:5: key slice.spines.CLK: track '3'"),
    ("shared_spine_track.toml", r"shared_spine_track.toml:5: key slice.spines: two spines share"),
    ("spine_listed_as_bus.toml", r"spine_listed_as_bus.toml:5: key slice.spines.S: S runs on a spine and is also listed as a bus"),
    ("garbled.toml", r"garbled.toml: garbled TOML"),
    ("no_slice.toml", r"no_slice.toml: key slice: no \[slice\] table"),
])
def test_bad_cell_records_are_errors(case, message):
    with pytest.raises(MatchsliceError, match=message):
        cells.read_cell_slice(CELL / case)


def test_cell_record_missing_bits(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text('[slice]\nname = "ms_psbuf_2_s4"\nports = ["A", "X"]\n')
    with pytest.raises(MatchsliceError, match="key slice.bits: missing"):
        cells.read_cell_slice(path)


def test_slice_port_without_direction_fails(tmp_path):
    path = tmp_path / "odd" / "cell.toml"
    path.parent.mkdir()
    path.write_text(
        'function = "X = A"\n\n[ports]\nA = "input"\nX = "output"\n\n'
        '[slice]\nname = "odd_s4"\nbits = 4\nports = ["A", "Y"]\n'
    )
    with pytest.raises(MatchsliceError, match=r"slice port Y is not in \[ports\]"):
        cells.read_cell(path)


def test_stock_flop_reads_its_flop_table():
    cell = cells.read_cell(CASES / "stock" / "dff_x1" / "cell.toml")
    assert cell.flop == cells.Flop("clk", "i", "q")
    assert cell.functions == ()


@pytest.mark.parametrize("case, message", [
    ("flop_missing_data.toml", r"flop_missing_data.toml: \[flop\] takes clock, data, output; missing data"),
    ("flop_unknown_key.toml", r"flop_unknown_key.toml: \[flop\] takes clock, data, output; unknown reset"),
    ("flop_clock_not_input.toml", r"flop_clock_not_input.toml: key flop.clock: 'clk' is not an input"),
    ("flop_output_with_function.toml",
     r"flop_output_with_function.toml: q is the output of \[flop\] and has a function too"),
    ("no_function.toml", r"no_function.toml: function is a string or a list of strings"),
])
def test_bad_flop_or_function_records_are_errors(case, message):
    with pytest.raises(MatchsliceError, match=message):
        cells.read_cell(CELL / case)


def test_retargeter_and_pin_check_read_one_record():
    from matchslice import retarget
    from matchslice.checks import tracks

    record = retarget.cell_record("ms_psbuf_2")
    assert record == cells.read_cell(cells.CELLS / "ms_psbuf_2" / "cell.toml")
    assert tracks.read_cell_slice is cells.read_cell_slice
    assert record.slice == cells.CellSlice("ms_psbuf_2_s4", 4, ("A", "X"), {}, "ms_psbuf_2_s4_2x2")


def test_spine_port_takes_its_place_in_the_ports_table():
    cell = cells.read_cell(CASES / "stock" / "dff_x1" / "cell.toml")
    assert cell.slice.ports == ("i", "clk", "q")
    assert cell.slice.buses == ("i", "q")
    assert cell.inputs == ["i", "clk"]
