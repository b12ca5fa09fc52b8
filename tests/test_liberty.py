import pytest

from matchslice import MatchsliceError, liberty
from matchslice.cells import read_cell
from matchslice.characterize import config
from matchslice.characterize import liberty as writer
from matchslice.characterize.library import liberty_cell
from matchslice.function import parse
from matchslice.verilog import module

from conftest import CASES

CASE = CASES / "liberty"
CORNER = config.Corner("tt", "tt", 1.8, 25)


def settings():
    return config.Settings("probe", (0.02e-9, 0.06e-9), (2e-15, 6e-15), config.Glitch(5, 6, 0.75, (3, 4)))


def result():
    """A two-bit buffer slice whose entries count up, so that a swapped index shows."""
    grid = [[[(10 * slew + load + 1) * 1e-11, (10 * slew + load + 1) * 2e-11] for load in range(2)] for slew in range(2)]
    energy = [[[1e-15 * (slew + 1), 2e-15 * (load + 1)] for load in range(2)] for slew in range(2)]
    return {
        "cell": "ms_probe_s2", "corner": "tt", "bits": 2, "area": 12.5, "slews": [], "loads": [],
        "arcs": [{"related": "A", "output": "X", "sense": "positive_unate",
                  "tables": {"delay": grid, "slew": grid, "energy": energy}}],
        "capacitance": {"A[0]": [2e-15, 1e-15], "A[1]": [3e-15, 1e-15]},
        "glitch": {"high": {"width": 700e-12}, "low": {"width": 650e-12}},
        "leakage": [{"state": {"A[0]": level >> 1, "A[1]": level & 1}, "watts": (level + 1) * 1e-9} for level in range(4)],
    }


def written():
    cell = read_cell(CASE / "ms_probe" / "cell.toml")
    return writer.write([liberty_cell(result(), cell)], CORNER, settings())


def test_written_library_reads_back():
    library = liberty.parse(written())
    assert library.name == "probe__tt_025C_1v80"
    cell = library.one("cell", "ms_probe_s2")
    assert cell.number("area") == 12.5
    assert cell.number("cell_leakage_power") == pytest.approx(2.5)
    pins = liberty.pins(cell)
    assert pins["A[1]"].number("rise_capacitance") == pytest.approx(3e-3)
    assert pins["A[0]"].number("capacitance") == pytest.approx(1.5e-3)
    assert pins["A[1]"].number("min_pulse_width_high") == pytest.approx(0.7)
    assert pins["A[1]"].number("min_pulse_width_low") == pytest.approx(0.65)
    assert pins["X[1]"].attributes["function"] == "A[1]"


def test_tables_keep_slew_as_rows_and_load_as_columns():
    cell = liberty.parse(written()).one("cell", "ms_probe_s2")
    arc = liberty.timing(cell, "X[0]", "A[0]")
    assert arc.one("cell_rise").values() == [[0.01, 0.02], [0.11, 0.12]]
    assert arc.one("cell_fall").values() == [[0.02, 0.04], [0.22, 0.24]]
    power = liberty.pins(cell)["X[0]"].one("internal_power")
    assert power.one("rise_power").values() == [[0.001, 0.001], [0.002, 0.002]]
    assert power.one("fall_power").values() == [[0.002, 0.004], [0.002, 0.004]]


def test_leakage_states_name_every_bit():
    cell = liberty.parse(written()).one("cell", "ms_probe_s2")
    rows = {group.attributes["when"]: group.number("value") for group in cell.all("leakage_power")}
    assert rows == {"!A[0]&!A[1]": 1.0, "!A[0]&A[1]": 2.0, "A[0]&!A[1]": 3.0, "A[0]&A[1]": 4.0}


def test_a_missing_value_is_never_written():
    with pytest.raises(MatchsliceError, match="missing"):
        writer.number(None)
    with pytest.raises(MatchsliceError, match="missing"):
        writer.number(float("nan"))


def test_verilog_takes_the_second_slew_and_load():
    library = liberty.parse(written())
    text = module(read_cell(CASE / "ms_probe" / "cell.toml"), library, CASE / "probe.lib", settings())
    assert "(A[1] => X[1]) = (0.1200, 0.2400);" in text
    assert "assign X[0] = A[0];" in text
    assert "input [1:0] A;" in text


def test_verilog_of_a_cell_missing_from_the_library_fails():
    library = liberty.parse(written().replace("ms_probe_s2", "ms_other_s2"))
    with pytest.raises(MatchsliceError, match="has 0 cell"):
        module(read_cell(CASE / "ms_probe" / "cell.toml"), library, CASE / "probe.lib", settings())


@pytest.mark.parametrize("name, message", [
    ("unclosed.lib", "ends inside a statement"),
    ("two_libraries.lib", "2 library groups"),
    ("bad_value.lib", "is followed by"),
])
def test_garbled_libraries_fail(name, message):
    with pytest.raises(MatchsliceError, match=message):
        liberty.read(CASE / name)


def test_a_missing_attribute_fails():
    library = liberty.read(CASE / "no_width.lib")
    pin = liberty.pins(library.one("cell", "ms_probe_s2"))["A[0]"]
    with pytest.raises(MatchsliceError, match="has no min_pulse_width_high"):
        pin.number("min_pulse_width_high")


def test_functions_print_for_both_views():
    function = parse("X = S ? A1 : !A0")
    assert function.inputs == ["A0", "A1", "S"]
    assert function.value({"S": 0, "A0": 0, "A1": 0}) == 1
    assert function.value({"S": 1, "A0": 0, "A1": 0}) == 0
    assert function.liberty() == "((S)&(A1))|(!(S)&(!A0))"
    assert function.verilog() == "(S) ? (A1) : (~A0)"


@pytest.mark.parametrize("text, message", [
    ("X = A +", "unknown operator"),
    ("X A", "OUTPUT = expression"),
    ("X = (A", "expected \\)"),
    ("X = X & A", "feeds itself"),
    ("X = A B", "unexpected 'B'"),
])
def test_bad_functions_fail(text, message):
    with pytest.raises(MatchsliceError, match=message):
        parse(text)


@pytest.mark.parametrize("name, message", [
    ("reads_output.toml", "reads Y, which are not inputs"),
    ("no_function.toml", "function is a string"),
    ("unknown_key.toml", "unknown key colour"),
])
def test_bad_cell_records_fail(name, message):
    with pytest.raises(MatchsliceError, match=message):
        read_cell(CASE / "records" / name)
