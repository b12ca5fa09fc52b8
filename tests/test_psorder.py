import math
import os
import subprocess
import sys

import pytest

from matchslice import ROOT
from matchslice.characterize import config, ngspice
from matchslice.characterize.dut import read_dut

from conftest import load_script

CASES = ROOT / "tests" / "cases" / "psorder"
BENCH = ROOT / "benches" / "psorder" / "run.py"
PS = 1e-12




run = load_script("psorder")
PSBUF = run.SLICES["ms_psbuf_2_s4"]

# the case waveforms: 1 V supply, inputs at 1 and 5 ns on 100 ps ramps, two bits
CASE_STIMULUS = run.Stimulus((run.Point(1, 0, 0.06e-9, 2e-15), run.Point(1, 2, 0.06e-9, 15e-15)), 1e-9, 5e-9, 9e-9)


def case_margins(name):
    return run.read_margins(CASES / name, PSBUF, CASE_STIMULUS, 1.0)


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
    figures = parse(run.figures("psbuf", case_margins("two_bits.txt")))
    assert figures["psbuf_res_rise_margin_ps"] == pytest.approx(80.0)
    assert figures["psbuf_res_fall_margin_ps"] == pytest.approx(150.0)
    assert figures["psbuf_bit0_res_rise_margin_ps"] == pytest.approx(200.0)
    assert figures["psbuf_bit1_res_fall_margin_ps"] == pytest.approx(350.0)
    assert len(figures) == 6


def test_swapped_enables_give_negative_margins():
    found = case_margins("swapped.txt")
    assert found[1] == pytest.approx((-80 * PS, -350 * PS), abs=1e-3 * PS)
    figures = parse(run.figures("psbuf", found))
    assert figures["psbuf_res_rise_margin_ps"] == pytest.approx(-80.0)
    assert figures["psbuf_res_fall_margin_ps"] == pytest.approx(-350.0)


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
        run.read_margins(tmp_path / "absent.txt", PSBUF, CASE_STIMULUS, 1.0)


def test_empty_waveform_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(run.BenchError, match=r"empty\.txt: empty waveform file"):
        run.read_margins(tmp_path / "empty.txt", PSBUF, CASE_STIMULUS, 1.0)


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


@pytest.mark.parametrize("netlist, message", [
    ("stray_port.spice", "port EN of ms_psbuf_2_s4 is neither driven, loaded nor held"),
    ("two_bit_slice.spice", "has 2 bits of A and 2 of X, and the plan drives 4"),
])
def test_deck_refuses_a_slice_that_does_not_fit(tmp_path, netlist, message):
    dut = read_dut(CASES / netlist, "ms_psbuf_2_s4")
    with pytest.raises(run.BenchError, match=message):
        run.deck(dut, PSBUF, run.stimulus(config.read_settings()), 1.8, CASES / "header.spice", tmp_path, "psorder test")


def test_netlist_without_a_known_slice_fails():
    with pytest.raises(run.BenchError, match="holds none of ms_psbuf_2_s4"):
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
def test_failed_ngspice_run_fails_the_bench(tmp_path, script, message):
    done = bench(tmp_path, script)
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
