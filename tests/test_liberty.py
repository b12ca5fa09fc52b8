import copy
import re
import shutil
import subprocess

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
    return config.Settings("probe", (0.02e-9, 0.06e-9), (2e-15, 6e-15), config.Glitch(5, 6, 0.75, (3, 4), 0.02))


def result():
    """A two-bit buffer slice whose entries count up, so that a swapped index shows."""
    grid = [[[(10 * slew + load + 1) * 1e-11, (10 * slew + load + 1) * 2e-11] for load in range(2)] for slew in range(2)]
    energy = [[[1e-15 * (slew + 1), 2e-15 * (load + 1)] for load in range(2)] for slew in range(2)]
    return {
        "cell": "ms_probe_s2", "corner": "tt", "bits": 2, "area": 12.5, "slews": [], "loads": [],
        "arcs": [{"related": "A", "output": "X", "sense": "positive_unate",
                  "tables": {"delay": grid, "slew": grid, "energy": energy}}],
        "capacitance": {"A[0]": [2e-15, 1e-15], "A[1]": [3e-15, 1e-15]},
        "glitch": {"A": {"high": {"width": 700e-12}, "low": {"width": 650e-12}}},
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


def test_buffer_has_no_condition_and_no_plain_pin():
    cell = liberty.parse(written()).one("cell", "ms_probe_s2")
    assert not cell.all("pin")
    assert [bus.name for bus in cell.all("bus")] == ["A", "X"]
    assert "when" not in liberty.timing(cell, "X[1]", "A[1]").attributes


# a two-bit mux, whose side states differ by their delays

MUX = read_cell(CASE / "ms_probe_mux" / "cell.toml")


def grid(base):
    return [[[(base + 10 * slew + load) * 1e-11, (base + 10 * slew + load + 50) * 1e-11] for load in range(2)] for slew in range(2)]


def mux_arc(related, sense, when, base):
    tables = {"delay": grid(base), "slew": grid(base), "energy": [[[1e-15, 2e-15]] * 2] * 2}
    return {"related": related, "output": "X", "sense": sense} | ({"when": when} if when is not None else {}) | {"tables": tables}


def mux_result():
    pins = [f"{port}[{bit}]" for port in ("A0", "A1") for bit in range(2)] + ["S"]
    return {
        "cell": "ms_probe_mux_s2", "corner": "tt", "bits": 2, "area": 20.0, "slews": [], "loads": [],
        "arcs": [mux_arc("A0", "positive_unate", {"S": 0, "A1": 0}, 1), mux_arc("A0", "positive_unate", {"S": 0, "A1": 1}, 2),
                 mux_arc("A1", "positive_unate", {"S": 1, "A0": 0}, 3), mux_arc("A1", "positive_unate", {"S": 1, "A0": 1}, 4),
                 mux_arc("S", "non_unate", None, 5)],
        "capacitance": {pin: [3e-15 if pin == "S" else 2e-15, 1e-15] for pin in pins},
        "glitch": {port: {"high": {"width": width}, "low": {"width": width + 50e-12}}
                   for port, width in (("A0", 700e-12), ("A1", 710e-12), ("S", 900e-12))},
        "leakage": [{"state": {pin: 0 for pin in pins}, "watts": 1e-9}],
    }


def mux_written(result=None):
    return writer.write([liberty_cell(result or mux_result(), MUX)], CORNER, settings())


def test_spine_is_a_plain_pin():
    cell = liberty.parse(mux_written()).one("cell", "ms_probe_mux_s2")
    assert [bus.name for bus in cell.all("bus")] == ["A0", "A1", "X"]
    select = cell.one("pin", "S")
    assert select.attributes["direction"] == "input"
    assert select.attributes["related_power_pin"] == "VDD"
    assert select.number("rise_capacitance") == pytest.approx(3e-3)
    assert select.number("min_pulse_width_high") == pytest.approx(0.9)
    assert select.number("min_pulse_width_low") == pytest.approx(0.95)
    pins = liberty.pins(cell)
    assert pins["A1[1]"].number("min_pulse_width_high") == pytest.approx(0.71)
    assert pins["X[1]"].attributes["function"] == "((S)&(A1[1]))|(!(S)&(A0[1]))"


def test_timing_groups_carry_their_condition():
    pins = liberty.pins(liberty.parse(mux_written()).one("cell", "ms_probe_mux_s2"))
    groups = pins["X[1]"].all("timing")
    assert [(group.attributes["related_pin"], group.attributes["timing_sense"], group.attributes.get("when")) for group in groups] == [
        ("A0[1]", "positive_unate", "!S&!A1[1]"), ("A0[1]", "positive_unate", "!S&A1[1]"),
        ("A1[1]", "positive_unate", "S&!A0[1]"), ("A1[1]", "positive_unate", "S&A0[1]"), ("S", "non_unate", None)]
    assert groups[1].one("cell_rise").values() == [[0.02, 0.03], [0.12, 0.13]]
    powers = pins["X[1]"].all("internal_power")
    assert [group.attributes.get("when") for group in powers] == [group.attributes.get("when") for group in groups]


def test_mux_verilog():
    text = module(MUX, liberty.parse(mux_written()), CASE / "probe.lib", settings())
    assert "module ms_probe_mux_s2 (A0, A1, S, X);" in text
    assert "  input S;" in text and "  input [1:0] A1;" in text and "  output [1:0] X;" in text
    assert "  assign X[0] = (S) ? (A1[0]) : (A0[0]);" in text
    assert "    if (!S && A1[0]) (A0[0] => X[0]) = (0.1300, 0.6300);" in text
    assert "    if (S && !A0[1]) (A1[1] => X[1]) = (0.1400, 0.6400);" in text
    assert "    (S *> X[1]) = (0.1600, 0.6600);" in text
    assert text.count("(S *> X[") == 2
    assert "// of the timing group whose when is the path's condition" in text


def test_mux_specify_delays_lie_within_their_tables():
    # each path against every table of its input and output, as signoff's liberty check reads them
    cell = liberty.parse(mux_written()).one("cell", "ms_probe_mux_s2")
    text = module(MUX, liberty.parse(mux_written()), CASE / "probe.lib", settings())
    for related, output, rise, fall in re.findall(r"\((\w+)(?:\[\d\])? [=*]> (\w+)\[\d\]\) = \(([\d.]+), ([\d.]+)\);", text):
        values = [value for pin in liberty.pins(cell).values() if pin.name.startswith(output) for group in pin.all("timing")
                  if group.attributes["related_pin"].split("[")[0] == related for table in ("cell_rise", "cell_fall")
                  for row in group.one(table).values() for value in row]
        assert min(values) <= float(rise) <= max(values) and min(values) <= float(fall) <= max(values)


def test_mux_verilog_compiles_with_its_paths(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH; signoff reads the Verilog with it")
    path = tmp_path / "ms_probe_mux_s2.v"
    path.write_text(module(MUX, liberty.parse(mux_written()), CASE / "probe.lib", settings()))
    for flags in (["-g2012"], ["-g2012", "-gspecify"]):
        done = subprocess.run(["iverilog", *flags, "-o", str(tmp_path / "out.vvp"), str(path)], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr


def test_buffer_verilog_keeps_its_header():
    text = module(read_cell(CASE / "ms_probe" / "cell.toml"), liberty.parse(written()), CASE / "probe.lib", settings())
    assert text.splitlines()[2] == "`timescale 1ns/1ps"
    assert " if (" not in text and "*>" not in text


def test_a_condition_beyond_a_product_of_pins_is_refused():
    from matchslice.verilog import condition

    assert condition("!S&A1[0]", "case") == "!S && A1[0]"
    with pytest.raises(MatchsliceError, match="not a product of pins"):
        condition("S|A1[0]", "case")


@pytest.mark.parametrize("index, change, message", [
    (0, {"sense": "negative_unate"}, "A0 to X: negative_unate does not fit the function"),
    (1, {"when": {"S": 1, "A1": 1}}, "A0 to X: A0 never moves X at S=1 A1=1"),
    (4, {"sense": "positive_unate"}, "S to X: positive_unate does not fit the function, by which S moves X negative_unate and positive_unate"),
    (4, {"when": {"A0": 1, "A1": 0}}, "S to X: non_unate does not fit"),
    (2, {"when": {"S": 1, "B": 0}}, "names B, which X does not read"),
])
def test_a_group_that_does_not_fit_the_function_is_refused(index, change, message):
    result = copy.deepcopy(mux_result())
    result["arcs"][index] |= change
    with pytest.raises(MatchsliceError, match=message):
        liberty_cell(result, MUX)


def test_an_input_with_no_pulse_width_is_refused():
    result = mux_result()
    del result["glitch"]["S"]
    with pytest.raises(MatchsliceError, match="no glitch-expansion width of S"):
        liberty_cell(result, MUX)
