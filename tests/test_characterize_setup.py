import os
import re
import stat

import pytest

from matchslice import MatchsliceError
from matchslice.characterize import config, leakage, ngspice
from matchslice.characterize.dut import node, read_dut

from conftest import CASES

SETUP = CASES / "characterize"


def test_settings_of_the_project_load():
    settings = config.read_settings()
    assert settings.slews[1] == pytest.approx(0.06e-9)
    assert settings.loads[-1] == pytest.approx(0.08e-12)


@pytest.mark.parametrize("name, message", [
    ("unknown_key.toml", "glitch.spare: unknown key"),
    ("falling_loads.toml", "tables.loads_pf: values must rise"),
    ("missing_key.toml", "glitch.refine_widths: missing"),
    ("wrong_type.toml", "tables.slews_ns: wrong type"),
    ("bad_ratio.toml", "coarse_ratio lies between 0 and 1"),
    ("garbled.toml", "garbled TOML"),
    ("wide_bracket.toml", "with no refinement, coarse_ratio is above 0.5"),
    ("wide_margin.toml", "glitch.confirm_within: a share of the widest boundary, at least 0 and below 1"),
])
def test_bad_settings_fail(name, message):
    with pytest.raises(MatchsliceError, match=message):
        config.read_settings(SETUP / name)


def test_a_ratio_just_over_one_half_needs_no_refinement():
    settings = config.read_settings(SETUP / "narrow_bracket.toml")
    assert settings.glitch.coarse_ratio == 0.51 and settings.glitch.refine_widths == ()
    assert settings.glitch.confirm_within == 0.02


def test_corners_come_from_the_specification():
    corners = {corner.name: corner for corner in config.read_corners()}
    assert corners["tt"].label == "tt_025C_1v80"
    assert corners["ss"].label == "ss_100C_1v60"
    assert (corners["ss"].res, corners["ss"].cap) == ("high", "high")


def test_corner_with_a_stray_key_fails():
    with pytest.raises(MatchsliceError, match="takes only"):
        config.read_corners(SETUP / "corner_stray_key.toml")


def test_slow_corner_swaps_in_its_passives():
    corner = config.Corner("ss", "ss", 1.6, 100, "high", "high")
    text = ngspice.models(corner)
    assert "parameters_fet_ss.spice" in text
    assert "res_high" in text and "res_nom" not in text


def test_models_of_a_missing_section_fail():
    with pytest.raises(MatchsliceError, match="no section nokit"):
        ngspice.models(config.Corner("x", "nokit", 1.8, 25))


def test_ramp_points_put_the_edge_on_its_half_way_time():
    points = ngspice.ramp_points(0, [(1e-9, 0.1e-9), (2e-9, 0.1e-9)], 1.8)
    assert points == [(0.0, 0.0), (0.95e-9, 0.0), (1.05e-9, 1.8), (1.95e-9, 1.8), (2.05e-9, 0.0)]


def test_overlapping_ramps_keep_their_half_way_times():
    # 100 ps apart with 160 ps ramps: the pulse peaks at 100/160 of the swing
    points = ngspice.ramp_points(0, [(1e-9, 0.16e-9), (1.1e-9, 0.16e-9)], 1.0)
    peak = max(volts for _, volts in points)
    assert peak == pytest.approx(0.625)
    halves = [time for (t0, v0), (t1, v1) in zip(points, points[1:]) if (v0 - 0.5) * (v1 - 0.5) < 0
              for time in [t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)]]
    assert halves == [pytest.approx(1e-9), pytest.approx(1.1e-9)]


def test_an_edge_before_the_run_fails():
    with pytest.raises(MatchsliceError, match="before the run"):
        ngspice.ramp_points(0, [(0.04e-9, 0.1e-9)], 1.8)


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such vector v(x)'\nexit 0\n", "ngspice failed \\(Error"),
    ("exit 3\n", "exit code 3"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "Timestep too small"),
    ("echo fine\n", "wrote no out.txt"),
])
def test_failed_runs_stop_with_the_deck_name(tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, script)) + os.pathsep + os.environ["PATH"])
    deck = ngspice.Deck("probe", tmp_path / "run", "* probe\n.end\n", ["out.txt"])
    with pytest.raises(MatchsliceError, match=f"deck probe: .*{message}"):
        ngspice.run_one(deck)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MatchsliceError, match="ngspice not found"):
        ngspice.run_one(ngspice.Deck("probe", tmp_path / "run", "* probe\n"))


def test_a_stale_output_is_not_taken_for_a_new_one(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, "exit 0\n")) + os.pathsep + os.environ["PATH"])
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "out.txt").write_text("old\n")
    with pytest.raises(MatchsliceError, match="wrote no out.txt"):
        ngspice.run_one(ngspice.Deck("probe", tmp_path / "run", "* probe\n", ["out.txt"]))


def test_dut_reads_ports_in_order():
    dut = read_dut(SETUP / "slice.spice", "ms_probe_s2")
    assert dut.ports == ("A[0]", "A[1]", "X[0]", "X[1]", "VDD", "VSS")
    assert dut.instance() == "xdut a_0 a_1 x_0 x_1 vdd vss ms_probe_s2"
    assert dut.bits("A") == ["A[0]", "A[1]"]


def test_kit_cell_supplies_and_scalar_ports():
    dut = read_dut(SETUP / "kit_cell.spice", "sky130_fd_sc_hd__buf_2")
    assert dut.instance() == "xdut a_0 vss vss vdd vdd x_0 sky130_fd_sc_hd__buf_2"
    assert node("A") == "a_0"


@pytest.mark.parametrize("name, message", [
    ("no_supply.spice", "has no VSS port"),
    ("no_ends.spice", "has no .ends"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(MatchsliceError, match=message):
        read_dut(SETUP / name, "ms_probe_s2")


def test_missing_subcircuit_fails():
    with pytest.raises(MatchsliceError, match="no .subckt ms_other"):
        read_dut(SETUP / "slice.spice", "ms_other")


def buffer(state):
    return state["A[0]"]


def test_leakage_reads_every_state():
    log = (SETUP / "leakage_good.txt").read_text()
    found = leakage.read(log, ["A[0]"], ["X[0]"], {"X[0]": buffer}, 1.8, "case")
    assert [watts for _, watts in found] == [pytest.approx(3e-9 * 1.8), pytest.approx(2e-9 * 1.8)]


@pytest.mark.parametrize("name, message", [
    ("leakage_wrong_level.txt", "X\\[0\\] sits at 0.02 V, not at 1"),
    ("leakage_missing_state.txt", "no supply current for state 1"),
    ("leakage_no_current.txt", "draws no current"),
])
def test_bad_leakage_logs_fail(name, message):
    with pytest.raises(MatchsliceError, match=message):
        leakage.read((SETUP / name).read_text(), ["A[0]"], ["X[0]"], {"X[0]": buffer}, 1.8, "case")


def test_leakage_states_count_every_vector():
    assert len(leakage.states(["A[0]", "A[1]", "A[2]", "A[3]"])) == 16
    assert leakage.states(["A", "B"])[1] == {"A": 0, "B": 1}


def test_dut_finds_ports_whatever_their_case():
    dut = read_dut(SETUP / "lower_case.spice", "ms_probe_mux_s2")
    assert dut.bits("S") == ["s"]
    assert dut.bits("A1") == ["a1[0]", "a1[1]"]
    assert dut.instance() == "xdut a0_0 a0_1 a1_0 a1_1 s_0 x_0 x_1 vdd vss ms_probe_mux_s2"
    with pytest.raises(MatchsliceError, match="has no bits of B"):
        dut.bits("B")


def test_leakage_of_a_spine_names_it_once():
    dut = read_dut(SETUP / "lower_case.spice", "ms_probe_mux_s2")
    inputs = ["A0[0]", "A0[1]", "A1[0]", "A1[1]", "S"]
    text = leakage.deck(dut, config.Corner("tt", "tt", 1.8, 25), inputs, ["X[0]", "X[1]"], "probe", "/tmp/unused").text
    assert text.count("vs_0 s_0 0 0") == 1
    assert text.count("alter vs_0 = ") == 32


def test_leakage_deck_of_some_states_clears_each_plot():
    dut = read_dut(SETUP / "lower_case.spice", "ms_probe_mux_s2")
    inputs = ["A0[0]", "A0[1]", "A1[0]", "A1[1]", "S"]
    text = leakage.deck(dut, config.Corner("tt", "tt", 1.8, 25), inputs, ["X[0]"], "probe", "/tmp/unused", range(4, 8), "* models").text
    assert re.findall(r"(?m)^print (supply\d+)$", text) == ["supply4", "supply5", "supply6", "supply7"]
    assert text.count("\ndestroy all\n") == 4


def test_leakage_reads_the_states_of_its_deck():
    log = "supply2 = 3.000000e-09\nlevel2_0 = 1.799990e+00\n"
    found = leakage.read(log, ["A", "B"], ["X[0]"], {"X[0]": lambda state: state["A"]}, 1.8, "case", [2])
    assert found == [({"A": 1, "B": 0}, pytest.approx(3e-9 * 1.8))]
    with pytest.raises(MatchsliceError, match="no supply current for state 3"):
        leakage.read(log, ["A", "B"], ["X[0]"], {"X[0]": lambda state: state["A"]}, 1.8, "case", [2, 3])
