import math
import os
import re
import subprocess
import sys

import pytest

from matchslice import ROOT
from matchslice.bench import BenchError, Case
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, ngspice
from matchslice.characterize.dut import read_dut

from conftest import load_script

CASES = ROOT / "tests" / "cases" / "psorder"
BENCH = ROOT / "benches" / "psorder" / "run.py"
PS = 1e-12

run = load_script("psorder")
PSBUF = run.SLICES["ms_psbuf_2_s4"].cases[0]
PSMUX2 = {case.label: case for case in run.SLICES["ms_psmux2_1_s4"].cases}

# the case waveforms: 1 V supply, inputs at 1 and 5 ns on 100 ps ramps, two bits
CASE_STIMULUS = run.Stimulus((run.Point(1, 0, 0.06e-9, 2e-15), run.Point(1, 2, 0.06e-9, 15e-15)), 1e-9, 5e-9, 9e-9)


def case_margins(name, rises_first=None):
    return run.read_margins(CASES / name, CASE_STIMULUS, 1.0, rises_first)


def parse(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# margins from waveforms

def test_margins_of_each_bit():
    found = case_margins("two_bits.txt")
    assert found.keys() == {0, 1}
    assert found[0] == pytest.approx((200 * PS, 150 * PS), abs=1e-3 * PS)
    assert found[1] == pytest.approx((80 * PS, 350 * PS), abs=1e-3 * PS)


def test_figures_take_the_least_of_each_edge_from_its_own_bit():
    figures = parse(run.figures("psbuf", {"": case_margins("two_bits.txt")}))
    assert figures["psbuf_res_rise_margin_ps"] == pytest.approx(80.0)
    assert figures["psbuf_res_fall_margin_ps"] == pytest.approx(150.0)
    assert figures["psbuf_bit0_res_rise_margin_ps"] == pytest.approx(200.0)
    assert figures["psbuf_bit1_res_fall_margin_ps"] == pytest.approx(350.0)
    assert len(figures) == 6


def test_swapped_enables_give_negative_margins():
    found = case_margins("swapped.txt")
    assert found[1] == pytest.approx((-80 * PS, -350 * PS), abs=1e-3 * PS)
    figures = parse(run.figures("psbuf", {"": found}))
    assert figures["psbuf_res_rise_margin_ps"] == pytest.approx(-80.0)
    assert figures["psbuf_res_fall_margin_ps"] == pytest.approx(-350.0)


# the mux's cases

def test_a_bit_whose_x_falls_first_gives_its_margins_by_the_edge_of_res():
    found = case_margins("falls_first.txt", (True, False))
    assert found[0] == pytest.approx((150 * PS, 250 * PS), abs=1e-3 * PS)
    assert found[1] == pytest.approx((70 * PS, 120 * PS), abs=1e-3 * PS)


def test_a_bit_read_the_wrong_way_round_fails():
    with pytest.raises(run.BenchError, match=r"falls_first\.txt: bit 1 after res rises, v\(xdut\.xbit_1_res\) crosses half supply 0 times"):
        case_margins("falls_first.txt")


def test_mux_cases_move_x_on_every_bit():
    function = cell_of_slice("ms_psmux2_1_s4").function("X")
    for label, rises in (("a0", True), ("a1", True), ("s_a1high", True), ("s_a0high", False)):
        assert [run.direction(function, PSMUX2[label], bit) for bit in range(4)] == [rises] * 4
    assert {case.related for case in PSMUX2.values()} == {"A0", "A1", "S"}
    sides = {tuple(sorted(PSMUX2[label].levels(0).items())) for label in ("s_a1high", "s_a0high")}
    assert sides == {(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))}
    for label, side in (("a0", "A1"), ("a1", "A0")):
        assert {PSMUX2[label].levels(bit)[side] for bit in range(4)} == {0, 1}


def test_an_input_that_the_select_shuts_out_fails():
    function = cell_of_slice("ms_psmux2_1_s4").function("X")
    with pytest.raises(BenchError, match="X does not follow A0 with S=1, A1=0"):
        run.direction(function, Case("a0", "A0", held=(("S", 1), ("A1", 0))), 0)


@pytest.mark.parametrize("first, second", [((30 * PS, 80 * PS), (50 * PS, 60 * PS)), ((50 * PS, 60 * PS), (30 * PS, 80 * PS))])
def test_least_over_the_cases_in_either_order(first, second):
    found = {"a0": {0: (90 * PS, 90 * PS), 1: first}, "s_a0high": {0: second, 1: (90 * PS, 90 * PS)}}
    figures = parse(run.figures("psmux2", found))
    assert figures["psmux2_res_rise_margin_ps"] == pytest.approx(30)
    assert figures["psmux2_res_fall_margin_ps"] == pytest.approx(60)
    figures = parse(run.figures("psmux2", dict(reversed(found.items()))))
    assert figures["psmux2_res_rise_margin_ps"] == pytest.approx(30)
    assert figures["psmux2_res_fall_margin_ps"] == pytest.approx(60)


def test_each_case_prints_its_own_least_and_its_bits():
    found = {"a0": {0: (40 * PS, 70 * PS), 1: (45 * PS, 65 * PS)}, "s_a1high": {0: (35 * PS, 90 * PS), 1: (38 * PS, 80 * PS)}}
    figures = parse(run.figures("psmux2", found))
    assert figures["psmux2_a0_res_rise_margin_ps"] == pytest.approx(40)
    assert figures["psmux2_a0_res_fall_margin_ps"] == pytest.approx(65)
    assert figures["psmux2_s_a1high_res_fall_margin_ps"] == pytest.approx(80)
    assert figures["psmux2_s_a1high_bit0_res_rise_margin_ps"] == pytest.approx(35)
    assert figures["psmux2_res_rise_margin_ps"] == pytest.approx(35)
    assert len(figures) == 2 + 2 * 2 + 2 * 2 * 2


@pytest.mark.parametrize("found, message", [
    ({}, "psmux2: no case was measured"),
    ({"a0": {0: (40 * PS, 70 * PS)}, "s_a1high": {}}, "psmux2_s_a1high res rise margin: no value"),
    ({"a0": {0: (40 * PS, 70 * PS)}, "s_a1high": None}, "psmux2_s_a1high res rise margin: no bits"),
    ({"a0": {0: (40 * PS, 70 * PS)}, "s_a1high": {2: (math.nan, 70 * PS)}}, "psmux2_s_a1high res rise margin: bit 2 has nan"),
    ({"a0": {0: (40 * PS, None)}, "s_a1high": {0: (35 * PS, 70 * PS)}}, "psmux2_a0 res fall margin: bit 0 has None"),
])
def test_a_case_without_margins_fails(found, message):
    with pytest.raises(run.BenchError, match=re.escape(message)):
        run.figures("psmux2", found)


# least over bits

@pytest.mark.parametrize("values", [{0: 20 * PS, 1: 50 * PS}, {0: 50 * PS, 1: 20 * PS}, {3: 50 * PS, 0: 20 * PS, 2: 35 * PS}])
def test_least_of_unequal_margins(values):
    assert run.least(values) == 20 * PS


def test_least_keeps_a_negative_margin():
    assert run.least({0: 5 * PS, 1: -3 * PS}) == -3 * PS


@pytest.mark.parametrize("values", [
    {}, [], None, [20 * PS, 50 * PS], {0: None}, {0: "71e-12"}, {0: True},
    {0: math.nan}, {0: 20 * PS, 1: math.inf}, {0: 20 * PS, 1: math.nan},
])
def test_least_refuses_empty_or_garbled_input(values):
    with pytest.raises(run.BenchError):
        run.least(values)


# bad waveform files

@pytest.mark.parametrize("name, message", [
    ("missing_vector.txt", r"missing_vector\.txt:1: no column for v\(xdut\.xbit_1_outf\)"),
    ("no_crossing.txt", r"no_crossing\.txt: bit 0 after res rises, v\(xdut\.xbit_0_outf\) crosses half supply 0 times"),
    ("glitch.txt", r"glitch\.txt: bit 0 after res rises, v\(xdut\.xbit_0_outr\) crosses half supply 2 times as it falls and 1 times"),
    ("garbled.txt", r"garbled\.txt:6: garbled number"),
    ("truncated.txt", r"truncated\.txt:36: 6 fields where the header has 11"),
])
def test_bad_waveform_fails_naming_it(name, message):
    with pytest.raises(run.BenchError, match=message):
        case_margins(name)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(run.BenchError, match=r"absent\.txt: cannot read the waveform"):
        run.read_margins(tmp_path / "absent.txt", CASE_STIMULUS, 1.0)


def test_empty_waveform_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(run.BenchError, match=r"empty\.txt: empty waveform file"):
        run.read_margins(tmp_path / "empty.txt", CASE_STIMULUS, 1.0)


# stimulus and deck

def test_plan_spans_the_grid():
    settings = config.read_settings()
    stimulus = run.stimulus(settings)
    loads = [drive.load for drive in stimulus.drives]
    slews = [drive.slew for drive in stimulus.drives]
    assert len(stimulus.drives) == 4
    assert min(loads) == settings.loads[0] and max(loads) == settings.loads[-1]
    assert settings.loads[len(settings.loads) // 2] in loads
    assert min(slews) == settings.slews[0] and max(slews) == settings.slews[-1]
    assert len(set(stimulus.drives)) == 4


def test_windows_split_where_each_input_starts_to_fall():
    stimulus = run.stimulus(config.read_settings())
    for bit, drive in enumerate(stimulus.drives):
        rising, falling = stimulus.windows(bit)
        assert rising[0] == 0 and rising[1] == falling[0] == pytest.approx(stimulus.fall - drive.ramp / 2)
        assert rising[1] > stimulus.rise + drive.ramp / 2
        assert falling[1] == stimulus.end > stimulus.fall + drive.ramp / 2


def test_stimulus_refuses_a_point_off_the_grid():
    with pytest.raises(run.BenchError, match=r"no point \(5, 0\)"):
        run.stimulus(config.read_settings(), ((0, 0), (5, 0)))


def test_deck_drives_and_probes_every_bit(tmp_path):
    dut = read_dut(CASES / "slice.spice", "ms_psbuf_2_s4")
    stimulus = run.stimulus(config.read_settings())
    deck = run.deck(dut, PSBUF, stimulus, 1.8, CASES / "header.spice", tmp_path, "psorder test")
    lines = deck.text.splitlines()
    assert lines[0] == "* psorder test"
    assert f'.include "{CASES / "header.spice"}"' in lines
    assert f".option {ngspice.OPTIONS}" in lines
    assert "xdut a_0 a_1 a_2 a_3 x_0 x_1 x_2 x_3 vdd vss ms_psbuf_2_s4" in lines
    for bit, drive in enumerate(stimulus.drives):
        assert sum(line.startswith(f"va_{bit} a_{bit} 0 pwl(") for line in lines) == 1
        assert f"cload_{bit} x_{bit} 0 {drive.load:.6e}" in lines
        assert f"v(xdut.xbit_{bit}_outf)" in deck.text
    assert any(line.startswith("wrdata psorder.txt ") for line in lines)
    assert any(line.startswith("write psorder.raw ") for line in lines)
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert deck.outputs == ["psorder.txt", "psorder.raw"]


def test_mux_deck_drives_a_bus_and_holds_the_spine_once(tmp_path):
    dut = read_dut(CASES / "mux_slice.spice", "ms_psmux2_1_s4")
    stimulus = run.stimulus(config.read_settings())
    deck = run.deck(dut, PSMUX2["a0"], stimulus, 1.8, CASES / "header.spice", tmp_path, "psorder test")
    lines = deck.text.splitlines()
    assert "xdut a0_0 a0_1 a0_2 a0_3 a1_0 a1_1 a1_2 a1_3 s_0 x_0 x_1 x_2 x_3 vdd vss ms_psmux2_1_s4" in lines
    for bit in range(4):
        assert sum(line.startswith(f"va0_{bit} a0_{bit} 0 pwl(") for line in lines) == 1
        assert f"va1_{bit} a1_{bit} 0 {1.8 * (bit % 2):g}" in lines
    assert [line for line in lines if line.startswith("vs_")] == ["vs_0 s_0 0 0"]


def test_mux_deck_ramps_the_spine_once_for_every_bit(tmp_path):
    dut = read_dut(CASES / "mux_slice.spice", "ms_psmux2_1_s4")
    settings = config.read_settings()
    stimulus = run.stimulus(settings, spine=True)
    assert {drive.slew for drive in stimulus.drives} == {settings.slews[0]}
    assert [drive.load for drive in stimulus.drives] == [settings.loads[load] for _, load in run.PLAN]
    deck = run.deck(dut, PSMUX2["s_a0high"], stimulus, 1.8, CASES / "header.spice", tmp_path, "psorder test")
    lines = deck.text.splitlines()
    assert sum(line.startswith("vs_0 s_0 0 pwl(") for line in lines) == 1
    assert not any(line.startswith(("vs_1", "vs_2", "vs_3")) for line in lines)
    for bit, drive in enumerate(stimulus.drives):
        assert f"va0_{bit} a0_{bit} 0 1.8" in lines and f"va1_{bit} a1_{bit} 0 0" in lines
        assert f"cload_{bit} x_{bit} 0 {drive.load:.6e}" in lines
    assert deck.text.count(" v(s_0) ") == 3


def test_a_spine_with_a_ramp_for_each_bit_is_refused(tmp_path):
    dut = read_dut(CASES / "mux_slice.spice", "ms_psmux2_1_s4")
    with pytest.raises(run.BenchError, match="S is one pin for every bit and cannot take 4 ramps"):
        run.deck(dut, PSMUX2["s_a1high"], run.stimulus(config.read_settings()), 1.8, CASES / "header.spice", tmp_path, "t")


def test_a_spine_held_at_two_levels_is_refused(tmp_path):
    dut = read_dut(CASES / "mux_slice.spice", "ms_psmux2_1_s4")
    case = Case("a0", "A0", held=(("S", (0, 1, 0, 1)), ("A1", 0)))
    with pytest.raises(run.BenchError, match="S is one pin for every bit, held at 0 and at 1"):
        run.deck(dut, case, run.stimulus(config.read_settings()), 1.8, CASES / "header.spice", tmp_path, "t")


@pytest.mark.parametrize("netlist, message", [
    ("stray_port.spice", "port EN of ms_psbuf_2_s4 is neither driven, loaded nor held"),
    ("two_bit_slice.spice", "has 2 bits of A, and the bench drives 4"),
])
def test_deck_refuses_a_slice_that_does_not_fit(tmp_path, netlist, message):
    dut = read_dut(CASES / netlist, "ms_psbuf_2_s4")
    with pytest.raises(run.BenchError, match=message):
        run.deck(dut, PSBUF, run.stimulus(config.read_settings()), 1.8, CASES / "header.spice", tmp_path, "psorder test")


def test_netlist_without_a_known_slice_fails():
    with pytest.raises(run.BenchError, match="holds none of ms_psbuf_2_s4, ms_psmux2_1_s4"):
        run.slices_in(CASES / "other_slice.spice", run.SLICES)


# the command as signoff starts it, with a stand-in for ngspice

def bench(tmp_path, ngspice_script=None, **overrides):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {
        "SIGNOFF_NETLIST": str(CASES / "slice.spice"), "SIGNOFF_HEADER": str(CASES / "header.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
    }
    environment |= overrides
    if ngspice_script is not None:
        tools = tmp_path / "bin"
        tools.mkdir()
        (tools / "ngspice").write_text("#!/bin/sh\n" + ngspice_script)
        (tools / "ngspice").chmod(0o755)
        environment["PATH"] = f"{tools}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", "ngspice failed (exit code 1)"),
    ("echo 'Error: unknown subckt: xdut'\n", "ngspice failed (Error)"),
    ("echo done\n", "ngspice wrote no psorder.txt, psorder.raw"),
])
@pytest.mark.parametrize("netlist", ["slice.spice", "mux_slice.spice"])
def test_failed_ngspice_run_fails_the_bench(tmp_path, script, message, netlist):
    done = bench(tmp_path, script, SIGNOFF_NETLIST=str(CASES / netlist))
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("overrides, message", [
    ({"SIGNOFF_NETLIST": ""}, "SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_VDD": "1.8V"}, "SIGNOFF_VDD is '1.8V', not a supply in volts"),
    ({"SIGNOFF_VDD": "nan"}, "SIGNOFF_VDD is 'nan', not a supply in volts"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "/nonexistent/header.spice: no model header"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "/nonexistent/cells.spice: cannot read the netlist"),
])
def test_bad_environment_fails_the_bench(tmp_path, overrides, message):
    done = bench(tmp_path, "exit 0\n", **overrides)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout
