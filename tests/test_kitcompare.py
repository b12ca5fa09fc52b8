import math
import os
import re
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from matchslice import ROOT, MatchsliceError, liberty
from matchslice.cells import cell_of_slice, read_cell
from matchslice.characterize import config, ngspice
from matchslice.characterize.dut import read_dut
from matchslice.characterize.edges import Edge, Point

import test_kitcompare_second_method as second
from conftest import load_script

CASES = ROOT / "tests" / "cases" / "kitcompare"
KIT = "sky130_fd_sc_hd__buf_2"




run = load_script("kitcompare")
BUFFER = run.edges.Arc("A", "X")
INVERTER = run.edges.Arc("A", "Y", "negative_unate")
POINT = Point(1, 1, 60e-12, 6e-15)


def parse(lines):
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def figures(**changes):
    values = {"delay_rise": 100e-12, "delay_fall": 120e-12, "slew_rise": 50e-12, "slew_fall": 40e-12, "input_cap": 2e-15,
              "energy_rise": 10e-15, "energy_fall": 16e-15, "supply_energy_rise": 30e-15, "supply_energy_fall": 16e-15}
    return values | changes


# figures of one point from the characteriser's edges

def test_summary_takes_the_mean_over_the_bits():
    pairs = [(Edge(100e-12, 50e-12, 10e-15, 2e-15), Edge(120e-12, 40e-12, 16e-15, 3e-15)),
             (Edge(110e-12, 60e-12, 12e-15, 4e-15), Edge(130e-12, 44e-12, 18e-15, 5e-15))]
    found = run.summarise(pairs, BUFFER, POINT, 1.8)
    assert found["delay_rise"] == pytest.approx(105e-12)
    assert found["delay_fall"] == pytest.approx(125e-12)
    assert found["slew_rise"] == pytest.approx(55e-12)
    assert found["slew_fall"] == pytest.approx(42e-12)
    assert found["energy_rise"] == pytest.approx(11e-15)
    assert found["energy_fall"] == pytest.approx(17e-15)
    assert found["input_cap"] == pytest.approx(3.5e-15)


def test_supply_energy_puts_the_load_back_on_the_rising_output():
    pairs = [(Edge(100e-12, 50e-12, 10e-15, 2e-15), Edge(120e-12, 40e-12, 16e-15, 2e-15))]
    found = run.summarise(pairs, BUFFER, Point(1, 4, 60e-12, 80e-15), 1.6)
    assert found["supply_energy_rise"] == pytest.approx(10e-15 + 80e-15 * 1.6 ** 2)
    assert found["supply_energy_fall"] == pytest.approx(16e-15)


def test_an_inverter_rises_on_the_falling_input():
    pairs = [(Edge(100e-12, 50e-12, 10e-15, 2e-15), Edge(120e-12, 40e-12, 16e-15, 2e-15))]
    found = run.summarise(pairs, INVERTER, POINT, 1.8)
    assert found["delay_rise"] == pytest.approx(120e-12) and found["delay_fall"] == pytest.approx(100e-12)
    assert found["supply_energy_rise"] == pytest.approx(16e-15 + 6e-15 * 1.8 ** 2)


def test_summary_of_no_bit_fails():
    with pytest.raises(run.BenchError, match="no bit was measured"):
        run.summarise([], BUFFER, POINT, 1.8)


# printed figures and ratios

def test_raw_figures_carry_their_units():
    found = parse(run.raw_lines("psbuf", {"": figures(), "heavy": figures(delay_rise=400e-12)}))
    assert found["psbuf_delay_rise_ps"] == pytest.approx(100)
    assert found["psbuf_heavy_delay_rise_ps"] == pytest.approx(400)
    assert found["psbuf_input_cap_fF"] == pytest.approx(2)
    assert found["psbuf_energy_fall_fJ"] == pytest.approx(16)
    assert found["psbuf_heavy_supply_energy_rise_fJ"] == pytest.approx(30)
    assert len(found) == 2 * len(run.QUANTITIES)
    assert all(re.fullmatch(r"[a-z0-9_]+_(ps|fF|fJ)", name) for name in found)


def test_ratios_are_slice_over_kit():
    found = parse(run.ratio_lines("psbuf", {"": figures(delay_rise=150e-12, input_cap=6e-15)}, {"": figures()}))
    assert found["psbuf_delay_rise_ratio"] == pytest.approx(1.5)
    assert found["psbuf_input_cap_ratio"] == pytest.approx(3)
    assert found["psbuf_delay_fall_ratio"] == pytest.approx(1)
    assert len(found) == len(run.QUANTITIES)


@pytest.mark.parametrize("bad", [0.0, -1e-15, None, math.nan, math.inf, True, "1e-15"])
@pytest.mark.parametrize("side", ["mine", "theirs"])
def test_a_zero_or_missing_figure_is_never_a_ratio(bad, side):
    mine, theirs = figures(), figures()
    (mine if side == "mine" else theirs)["energy_fall"] = bad
    with pytest.raises(run.BenchError, match=r"psbuf_energy_fall_ratio: .* is not a positive number, so no ratio is printed"):
        run.ratio_lines("psbuf", {"": mine}, {"": theirs})


def test_an_absent_figure_is_never_a_ratio():
    mine = figures()
    del mine["slew_rise"]
    with pytest.raises(run.BenchError, match="psbuf_slew_rise_ratio: None is not a positive number"):
        run.ratio_lines("psbuf", {"": mine}, {"": figures()})


def test_a_point_the_kit_lacks_is_never_a_ratio():
    with pytest.raises(run.BenchError, match="the kit cell has no figures at point heavy"):
        run.ratio_lines("psbuf", {"": figures(), "heavy": figures()}, {"": figures()})


@pytest.mark.parametrize("bad", [0.0, -5e-12, None, math.nan])
def test_a_zero_or_missing_raw_figure_is_not_printed(bad):
    with pytest.raises(run.BenchError, match=r"psbuf_heavy_delay_fall_ps: .* is not a positive number"):
        run.raw_lines("psbuf", {"heavy": figures(delay_fall=bad)})


def test_mux_area_from_the_lefs():
    assert run.area(CASES / "kit.lef", "sky130_fd_sc_hd__mux2_1") == pytest.approx(11.2608)
    found = parse(run.area_lines("psmux2", "mux21", run.area(CASES / "mux_slice.lef", "ms_psmux2_1_s4"), 4, 11.2608))
    assert found["psmux2_area_per_bit_ratio"] == pytest.approx(22.54 * 16.32 / 4 / 11.2608, rel=1e-3)


def test_area_per_bit_over_the_kit_cell():
    found = parse(run.area_lines("psbuf", "buf2", 20.7 * 16.32, 4, 1.84 * 2.72))
    assert found["psbuf_area_um2"] == pytest.approx(337.824)
    assert found["psbuf_area_per_bit_um2"] == pytest.approx(84.456)
    assert found["buf2_area_um2"] == pytest.approx(5.0048)
    assert found["psbuf_area_per_bit_ratio"] == pytest.approx(84.456 / 5.0048, rel=1e-3)


@pytest.mark.parametrize("slice_area, bits, kit_area", [(337.8, 0, 5.0), (337.8, 4, 0.0), (0.0, 4, 5.0), (337.8, 4, None), (math.nan, 4, 5.0)])
def test_area_ratio_refuses_a_zero_or_missing_area(slice_area, bits, kit_area):
    with pytest.raises(run.BenchError, match="psbuf_area_per_bit_ratio"):
        run.area_lines("psbuf", "buf2", slice_area, bits, kit_area)


# areas from LEF

def test_kit_area_from_its_lef():
    assert run.area(CASES / "kit.lef", KIT) == pytest.approx(5.0048)
    assert run.area(CASES / "slice.lef", "ms_psbuf_2_s4") == pytest.approx(337.824)


def test_kit_lef_is_found_under_the_pdk_root(tmp_path):
    assert run.kit_lef(KIT, tmp_path) == tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


@pytest.mark.parametrize("lef, message", [
    ("absent.lef", r"absent\.lef: cannot read the LEF"),
    ("garbled.lef", r"garbled\.lef:\d+: garbled LEF line in MACRO sky130_fd_sc_hd__buf_2"),
    ("no_size.lef", r"no_size\.lef: MACRO sky130_fd_sc_hd__buf_2 has no SIZE"),
    ("zero_size.lef", r"zero_size\.lef: MACRO sky130_fd_sc_hd__buf_2 has SIZE 0.0 BY 2.72"),
    ("slice.lef", r"slice\.lef: no MACRO sky130_fd_sc_hd__buf_2"),
])
def test_bad_lef_fails_naming_it(lef, message):
    with pytest.raises(run.BenchError, match=message):
        run.area(CASES / lef, KIT)


# inputs of the bench

def test_missing_kit_netlist_names_the_file_and_make(tmp_path):
    with pytest.raises(run.BenchError, match=rf"{tmp_path}/extracted/{KIT}\.spice is missing; run make"):
        run.kit_netlist(KIT, tmp_path)


def test_truncated_kit_netlist_fails(tmp_path):
    (tmp_path / "extracted").mkdir()
    shutil.copy(CASES / "truncated_kit.spice", tmp_path / "extracted" / f"{KIT}.spice")
    with pytest.raises(MatchsliceError, match="has no .ends"):
        read_dut(run.kit_netlist(KIT, tmp_path), KIT)


def test_netlist_without_a_known_slice_fails():
    with pytest.raises(run.BenchError, match="holds none of ms_psbuf_2_s4"):
        run.slices_in(CASES / "other.spice", run.SLICES)


def test_points_hold_the_specify_point_and_a_heavy_load():
    settings = config.read_settings()
    points = run.grid_points(settings)
    assert (points[""].slew_index, points[""].load_index) == (1, 1)
    assert points[""].slew == settings.slews[1] and points[""].load == settings.loads[1]
    assert any(point.load == settings.loads[-1] for point in points.values())


def test_point_off_the_grid_fails():
    with pytest.raises(run.BenchError, match=r"no point \(1, 5\)"):
        run.grid_points(config.read_settings(), {"": (1, 5)})


def test_kit_prefix():
    assert run.kit_prefix(KIT) == "buf2"


def test_arcs_from_the_cell_records():
    assert run.arc_of(cell_of_slice("ms_psbuf_2_s4")) == BUFFER
    assert run.arc_of(read_cell(CASES / "ms_inv_1" / "cell.toml")) == INVERTER


def test_decks_give_every_bit_each_point(tmp_path):
    points = run.grid_points(config.read_settings())
    corner = config.Corner("tt", "tt", 1.8, math.nan)
    header = f'.include "{CASES / "header.spice"}"\n.option {ngspice.OPTIONS}'
    slice_runs = run.decks(read_dut(CASES / "slice.spice", "ms_psbuf_2_s4"), BUFFER, points, 4, corner, header, tmp_path, "psbuf")
    kit_runs = run.decks(read_dut(CASES / f"{KIT}.spice", KIT), BUFFER, points, 1, corner, header, tmp_path, "buf2")
    for runs, bits in ((slice_runs, 4), (kit_runs, 1)):
        labels = [label for _, group in runs for label, _ in group]
        assert labels == list(points)
        for deck, group in runs:
            assert deck.text.splitlines()[1:3] == header.splitlines()
            assert len(deck.outputs) == len(group)
            for label, transient in group:
                assert transient.points == [points[label]] * bits
    assert "xdut a_0 a_1 a_2 a_3 x_0 x_1 x_2 x_3 vdd vss ms_psbuf_2_s4" in slice_runs[0][0].text
    assert f"xdut a_0 vss vss vdd vdd x_0 {KIT}" in kit_runs[0][0].text
    assert {deck.folder.name for deck, _ in slice_runs + kit_runs} == {"psbuf_0", "psbuf_1", "buf2_0", "buf2_1"}


# the command as signoff starts it

@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench's inputs in a build folder of their own, and a stand-in for ngspice that fails."""
    build, pdk = tmp_path / "build", tmp_path / "pdk"
    (build / "extracted").mkdir(parents=True)
    (build / "lef").mkdir()
    shutil.copy(CASES / f"{KIT}.spice", build / "extracted")
    shutil.copy(CASES / "sky130_fd_sc_hd__mux2_1.spice", build / "extracted")
    shutil.copy(CASES / "slice.lef", build / "lef" / "ms_psbuf_2_s4.lef")
    shutil.copy(CASES / "mux_slice.lef", build / "lef" / "ms_psmux2_1_s4.lef")
    run.kit_lef(KIT, pdk).parent.mkdir(parents=True)
    shutil.copy(CASES / "kit.lef", run.kit_lef(KIT, pdk))
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    for key, value in {"SIGNOFF_NETLIST": CASES / "slice.spice", "SIGNOFF_HEADER": CASES / "header.spice",
                       "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(key, str(value))
    return build


def test_failed_ngspice_run_fails_the_bench(bench, capsys):
    with pytest.raises(MatchsliceError, match=r"ngspice failed \(exit code 1\)"):
        run.main(bench)
    assert " = " not in capsys.readouterr().out


def test_failed_ngspice_run_fails_the_bench_on_the_mux(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "mux_slice.spice"))
    with pytest.raises(MatchsliceError, match=r"ngspice failed \(exit code 1\)"):
        run.main(bench)
    assert " = " not in capsys.readouterr().out


def test_missing_mux_kit_netlist_fails_the_bench(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "mux_slice.spice"))
    (bench / "extracted" / "sky130_fd_sc_hd__mux2_1.spice").unlink()
    with pytest.raises(run.BenchError, match="sky130_fd_sc_hd__mux2_1.spice is missing; run make"):
        run.main(bench)
    assert " = " not in capsys.readouterr().out


def test_missing_kit_netlist_fails_the_bench(bench, capsys):
    (bench / "extracted" / f"{KIT}.spice").unlink()
    with pytest.raises(run.BenchError, match=f"{KIT}.spice is missing; run make"):
        run.main(bench)
    assert " = " not in capsys.readouterr().out


def test_missing_slice_lef_fails_the_bench(bench):
    (bench / "lef" / "ms_psbuf_2_s4.lef").unlink()
    with pytest.raises(run.BenchError, match=r"ms_psbuf_2_s4\.lef: cannot read the LEF"):
        run.main(bench)


@pytest.mark.parametrize("key, value, message", [
    ("SIGNOFF_NETLIST", "", "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_VDD", "1.8V", "SIGNOFF_VDD is '1.8V', not a supply in volts"),
    ("SIGNOFF_VDD", "nan", "SIGNOFF_VDD is 'nan', not a supply in volts"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "/nonexistent/header.spice: no model header"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "/nonexistent/cells.spice: cannot read the netlist"),
])
def test_bad_environment_fails_the_bench(bench, monkeypatch, key, value, message):
    monkeypatch.setenv(key, value)
    with pytest.raises(run.BenchError, match=re.escape(message)):
        run.main(bench)


# the second method's reading of a run, on a two by two table

GRID = SimpleNamespace(slews=(20e-12, 60e-12), loads=(2e-15, 6e-15, 15e-15, 35e-15, 80e-15))
TABLES = {"": {"rise": ([20e-12, 180e-12], [2e-15, 80e-15], np.array([[100, 400], [140, 440]]) * 1e-12),
              "fall": ([20e-12, 180e-12], [2e-15, 80e-15], np.array([[130, 300], [150, 320]]) * 1e-12)}}
TT = config.Corner("tt", "tt", 1.8, 25)


def test_table_interpolation():
    index_1, index_2, table = TABLES[""]["rise"]
    assert second.interpolate(table, index_1, index_2, 180e-12, 2e-15) == pytest.approx(140e-12)
    assert second.interpolate(table, index_1, index_2, 100e-12, 41e-15) == pytest.approx(270e-12)
    assert second.interpolate(table, index_1, index_2, 60e-12, 80e-15) == pytest.approx(410e-12)
    with pytest.raises(AssertionError, match="outside the kit's table"):
        second.interpolate(table, index_1, index_2, 200e-12, 6e-15)


def test_second_method_passes_delays_inside_its_window():
    assert second.compare(CASES / "runs" / "clean.txt", TT, GRID, TABLES) == []


@pytest.mark.parametrize("case, message", [
    ("doubled", "tt buf2_heavy_delay_rise_ps: bench 902.0 ps, kit table 410.0 ps, ratio 2.200"),
    ("swapped", "tt point nominal: rise over fall delay is 1.146 on the bench and 0.872 in the kit's table"),
    ("missing", "no figure buf2_heavy_delay_fall_ps"),
])
def test_second_method_catches_a_planted_fault(case, message):
    problems = second.compare(CASES / "runs" / f"{case}.txt", TT, GRID, TABLES)
    assert any(message in problem for problem in problems), problems


def test_second_method_refuses_a_log_without_points():
    with pytest.raises(AssertionError, match="no '# point' lines"):
        second.compare(CASES / "runs" / "unlabelled.txt", TT, GRID, TABLES)


# the second method's slews, capacitance and energy, against flat tables

FLAT = ([20e-12, 180e-12], [2e-15, 80e-15])
REST = {"": {"slew_rise": (*FLAT, np.full((2, 2), 70e-12)), "slew_fall": (*FLAT, np.full((2, 2), 50e-12)),
             "energy": (*FLAT, np.full((2, 2), 28e-15)), "capacitance": 1.9e-15}}


def test_rest_of_a_clean_run_passes():
    assert second.compare_rest(CASES / "runs" / "rest_clean.txt", TT, GRID, REST) == []


@pytest.mark.parametrize("case, message", [
    ("rest_doubled_slew", "tt buf2_slew_rise_ps: bench 150.00 ps, kit 70.00 ps, ratio 2.143"),
    ("rest_halved_cap", "tt buf2_input_cap_fF: bench 0.95 fF, kit 1.90 fF, ratio 0.500"),
    ("rest_doubled_energy", "tt buf2_energy_rise_plus_fall: bench 58.00 fJ, kit 28.00 fJ, ratio 2.071"),
    ("rest_missing", "no figure buf2_input_cap_fF"),
])
def test_rest_catches_a_planted_fault(case, message):
    problems = second.compare_rest(CASES / "runs" / f"{case}.txt", TT, GRID, REST)
    assert any(message in problem for problem in problems), problems


# the mux: a case an input, S one pin for every bit

MUX = run.SLICES["ms_psmux2_1_s4"]
MUX_CASES = {case.label: case for case in MUX.cases}
MUX_CELL = cell_of_slice("ms_psmux2_1_s4")
TT_RUN = config.Corner("tt", "tt", 1.8, math.nan)
HEADER = f'.include "{CASES / "header.spice"}"\n.option {ngspice.OPTIONS}'


def test_mux_cases_follow_the_kits_positive_unate_arcs():
    for label in ("a0", "a1", "s"):
        arc = run.arc_for(MUX_CELL, MUX_CASES[label])
        assert arc.sense == "positive_unate" and arc.held == MUX_CASES[label].held
    assert {case.related for case in MUX.cases} == {"A0", "A1", "S"}
    assert run.LABELS["ms_psmux2_1_s4"] == ("",) and run.POINTS[""] == (1, 1)


def test_a_case_that_does_not_move_the_output_fails():
    with pytest.raises(run.BenchError, match="X does not follow S with A0=1, A1=1"):
        run.arc_for(MUX_CELL, run.Case("s", "S", held=(("A0", 1), ("A1", 1))))


def test_spine_deck_moves_every_bit_from_one_source(tmp_path):
    dut = read_dut(CASES / "mux_slice.spice", "ms_psmux2_1_s4")
    points = run.grid_points(config.read_settings(), {"": (1, 1)})
    arc = run.arc_for(MUX_CELL, MUX_CASES["s"])
    (deck, group), = run.spine_decks(dut, arc, points, 4, TT_RUN, HEADER, tmp_path, "psmux2_s")
    lines = deck.text.splitlines()
    assert [line.split()[0] for line in lines if line.startswith("vs_")] == ["vs_0"]
    assert sum(line.startswith("vs_0 s_0 0 pwl(") for line in lines) == 1
    for bit in range(4):
        assert f"cload_{bit} x_{bit} 0 {points[''].load:.6e}" in lines
        assert f"va0_{bit} a0_{bit} 0 0" in lines and f"va1_{bit} a1_{bit} 0 1.8" in lines
    assert "save v(s_0) v(x_0) v(x_1) v(x_2) v(x_3) i(vs_0) i(vvdd)" in lines
    assert deck.folder == tmp_path / "psmux2_s_0" and deck.outputs == ["spine.txt"]
    label, transient = group[0]
    assert label == "" and transient.points == [points[""]]


def test_spine_deck_refuses_a_port_left_floating(tmp_path):
    dut = read_dut(CASES / "mux_slice.spice", "ms_psmux2_1_s4")
    arc = run.edges.Arc("S", "X", held=(("A0", 0),))
    with pytest.raises(run.BenchError, match=r"port A1\[0\], A1\[1\], A1\[2\], A1\[3\] of ms_psmux2_1_s4 is neither driven"):
        run.spine_decks(dut, arc, run.grid_points(config.read_settings(), {"": (1, 1)}), 4, TT_RUN, HEADER, tmp_path, "s")


def test_a_bit_takes_an_even_share_of_a_shared_edge():
    edge = Edge(100e-12, 50e-12, 200e-15, 12e-15)
    rising = run.share(edge, True, POINT, 1.8, 4)
    assert rising.energy == pytest.approx((200e-15 - 3 * 6e-15 * 1.8 ** 2) / 4)
    assert rising.capacitance == pytest.approx(3e-15)
    assert (rising.delay, rising.slew) == (100e-12, 50e-12)
    assert run.share(edge, False, POINT, 1.8, 4).energy == pytest.approx(50e-15)
    assert run.share(edge, True, POINT, 1.8, 1).energy == pytest.approx(200e-15)


def spine_waves(path, transient, vdd, delays, drawn, charge):
    """A spine run's waveform file: S rises and falls, X[bit] follows after its delay on a 50 ps slew, and the supply
    and S each give a triangle of charge in each slot, drawn and charge holding (rise, fall) in coulombs."""
    ramp = transient.points[0].ramp
    full = 50e-12 / 0.6
    marks = sorted({0.0, transient.end + 0.2e-9, *(at + shift for at in transient.times[0] for shift in (-ramp / 2, ramp / 2)),
                    *(at + delay + shift for at in transient.times[0] for delay in delays for shift in (-full / 2, full / 2)),
                    *(at + shift for at in transient.times[0] for shift in (0.0, 0.5e-9, 1e-9))})
    time = np.array(marks)

    def edge(at, width):
        return np.clip((time - at) / width + 0.5, 0, 1)

    def triangle(at, area):
        return np.interp(time, [at, at + 0.5e-9, at + 1e-9], [0, 2 * area / 1e-9, 0], left=0, right=0)

    rise, fall = transient.times[0]
    columns = {"v(s_0)": vdd * (edge(rise, ramp) - edge(fall, ramp))}
    for bit, delay in enumerate(delays):
        columns[f"v(x_{bit})"] = vdd * (edge(rise + delay, full) - edge(fall + delay, full))
    columns["i(vs_0)"] = -triangle(rise, charge[0]) + triangle(fall, charge[1])
    columns["i(vvdd)"] = -triangle(rise, drawn[0] / vdd) - triangle(fall, drawn[1] / vdd)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text(" ".join(["time", *columns]) + "\n" + "\n".join(rows) + "\n")


def test_spine_run_gives_the_mean_delay_and_a_bits_share(tmp_path):
    point = Point(1, 1, 60e-12, 6e-15)
    transient = run.edges.Transient([point])
    arc = run.arc_for(MUX_CELL, MUX_CASES["s"])
    delays = (100e-12, 110e-12, 120e-12, 130e-12)
    drawn, charge = (400e-15, 120e-15), (13.6e-15 * 1.8, 13.6e-15 * 1.8)
    deck = ngspice.Deck("spine", tmp_path, "", [run.SPINE_WAVES])
    spine_waves(tmp_path / run.SPINE_WAVES, transient, 1.8, delays, drawn, charge)
    found = run.read_spine([(deck, [("", transient)])], arc, 1.8, 4)[""]
    assert found["delay_rise"] == pytest.approx(115e-12, abs=0.5e-12)
    assert found["delay_fall"] == pytest.approx(115e-12, abs=0.5e-12)
    assert found["slew_rise"] == pytest.approx(50e-12, abs=0.5e-12)
    assert found["energy_rise"] == pytest.approx((400e-15 - 4 * 6e-15 * 1.8 ** 2) / 4, rel=1e-3)
    assert found["energy_fall"] == pytest.approx(30e-15, rel=1e-3)
    assert found["supply_energy_rise"] == pytest.approx(100e-15, rel=1e-3)
    assert found["input_cap"] == pytest.approx(13.6e-15 / 4, rel=1e-3)


def test_spine_run_missing_a_bit_fails(tmp_path):
    point = Point(1, 1, 60e-12, 6e-15)
    transient = run.edges.Transient([point])
    arc = run.arc_for(MUX_CELL, MUX_CASES["s"])
    deck = ngspice.Deck("spine", tmp_path, "", [run.SPINE_WAVES])
    spine_waves(tmp_path / run.SPINE_WAVES, transient, 1.8, (100e-12, 110e-12, 120e-12), (400e-15, 120e-15), (1e-15, 1e-15))
    with pytest.raises(MatchsliceError, match=r"no column for v\(x_3\)"):
        run.read_spine([(deck, [("", transient)])], arc, 1.8, 4)


def test_spine_run_whose_output_stays_put_fails(tmp_path):
    point = Point(1, 1, 60e-12, 6e-15)
    transient = run.edges.Transient([point])
    arc = run.arc_for(MUX_CELL, MUX_CASES["s"])
    deck = ngspice.Deck("spine", tmp_path, "", [run.SPINE_WAVES])
    spine_waves(tmp_path / run.SPINE_WAVES, transient, 1.8, (100e-12, 110e-12, 120e-12, 10e-9), (400e-15, 120e-15), (1e-15, 1e-15))
    with pytest.raises(MatchsliceError, match=r"\(X\[3\] read as bit 0\), bit 0, rising input: the output crosses half supply 0 times"):
        run.read_spine([(deck, [("", transient)])], arc, 1.8, 4)


def test_mux_decks_take_the_specify_point_alone(tmp_path):
    dut = read_dut(CASES / "mux_slice.spice", "ms_psmux2_1_s4")
    kit = read_dut(CASES / "sky130_fd_sc_hd__mux2_1.spice", "sky130_fd_sc_hd__mux2_1")
    points = {label: point for label, point in run.grid_points(config.read_settings()).items() if label in run.LABELS["ms_psmux2_1_s4"]}
    arc = run.arc_for(MUX_CELL, MUX_CASES["a0"])
    (deck, group), = run.decks(dut, arc, points, 4, TT_RUN, HEADER, tmp_path, "psmux2_a0")
    assert [label for label, _ in group] == [""] and deck.folder == tmp_path / "psmux2_a0_0"
    assert all(f"va1_{bit} a1_{bit} 0 " in deck.text for bit in range(4))
    (deck, group), = run.decks(kit, run.arc_for(MUX_CELL, MUX_CASES["s"]), points, 1, TT_RUN, HEADER, tmp_path, "mux21_s")
    assert "xdut a0_0 a1_0 s_0 vss vss vdd vdd x_0 sky130_fd_sc_hd__mux2_1" in deck.text
    assert [label for label, _ in group] == [""] and deck.folder == tmp_path / "mux21_s_0"


def test_kit_prefix_of_the_mux():
    assert run.kit_prefix("sky130_fd_sc_hd__mux2_1") == "mux21"


def test_ratios_carry_the_case_and_the_shared_pin():
    mine = {"a0": figures(), "s": figures(input_cap=3.4e-15)}
    theirs = {"a0": figures(delay_rise=50e-12), "s": figures(input_cap=4.1e-15)}
    found = parse(run.ratio_lines("psmux2", mine, theirs))
    assert found["psmux2_a0_delay_rise_ratio"] == pytest.approx(2)
    assert found["psmux2_s_input_cap_ratio"] == pytest.approx(3.4 / 4.1, rel=1e-3)
    assert len(found) == 2 * len(run.QUANTITIES)


# the second method on the mux's log

MUX_GRID = SimpleNamespace(slews=(20e-12, 60e-12), loads=(2e-15, 6e-15, 15e-15, 35e-15, 80e-15))
MUX_TABLE = {"rise": ([20e-12, 180e-12], [2e-15, 80e-15], np.array([[120, 400], [160, 440]]) * 1e-12),
             "fall": ([20e-12, 180e-12], [2e-15, 80e-15], np.array([[290, 600], [310, 620]]) * 1e-12)}
MUX_TABLES = {case: MUX_TABLE for case in ("a0", "a1", "s")}


def test_second_method_reads_the_mux_cases():
    found, labels = second.figures(CASES / "runs" / "mux_clean.txt", "mux21")
    assert labels == {"a0": ("a0", (1, 1)), "a1": ("a1", (1, 1)), "s": ("s", (1, 1))}
    assert second.compare(CASES / "runs" / "mux_clean.txt", TT, MUX_GRID, MUX_TABLES, "mux21") == []


@pytest.mark.parametrize("case, message", [
    ("mux_doubled", "tt mux21_a1_delay_fall_ps: bench 616.0 ps, kit table 310.9 ps, ratio 1.981"),
    ("mux_swapped", "tt point s: rise over fall delay is 1.854 on the bench and 0.464 in the kit's table"),
    ("mux_no_cases", "no figure mux21_delay_rise_ps"),
])
def test_second_method_catches_a_planted_fault_on_the_mux(case, message):
    problems = second.compare(CASES / "runs" / f"{case}.txt", TT, MUX_GRID, MUX_TABLES, "mux21")
    assert any(message in problem for problem in problems), problems


# the second method's hold of the slice's own figures against the project's library, on a one-bit library

OWN = {"a0": ("A0[0]", "!S&!A1[0]", "positive_unate"), "a1": ("A1[0]", "S&!A0[0]", "positive_unate"), "s": ("S", None, "non_unate")}
OWN_VALUES = {"delay_rise": 0.27, "delay_fall": 0.25, "slew_rise": 0.094, "slew_fall": 0.067, "energy_rise": 0.14, "energy_fall": 0.11}


def own_library():
    def table(name, template, value):
        return f'{name} ("{template}") {{ values ("{value}, {value}", "{value}, {value}"); }}'

    groups = []
    for related, when, sense in OWN.values():
        condition = f'when : "{when}";' if when else ""
        groups.append(f'timing () {{ related_pin : "{related}"; timing_sense : {sense}; {condition} '
                      + table("cell_rise", "delay_template", OWN_VALUES["delay_rise"]) + table("cell_fall", "delay_template", OWN_VALUES["delay_fall"])
                      + table("rise_transition", "delay_template", OWN_VALUES["slew_rise"])
                      + table("fall_transition", "delay_template", OWN_VALUES["slew_fall"]) + "}")
        groups.append(f'internal_power () {{ related_pin : "{related}"; {condition} '
                      + table("rise_power", "energy_template", OWN_VALUES["energy_rise"])
                      + table("fall_power", "energy_template", OWN_VALUES["energy_fall"]) + "}")
    indices = 'index_1 ("0.02, 0.18"); index_2 ("0.002, 0.08");'
    return liberty.parse(f'''library ("own") {{
        lu_table_template ("delay_template") {{ {indices} }}
        power_lut_template ("energy_template") {{ {indices} }}
        cell ("ms_psmux2_1_s4") {{
          bus ("A0") {{ pin ("A0[0]") {{ capacitance : 0.0099; }} }}
          bus ("A1") {{ pin ("A1[0]") {{ capacitance : 0.0098; }} }}
          pin ("S") {{ capacitance : 0.0166; }}
          bus ("X") {{ pin ("X[0]") {{ {" ".join(groups)} }} }}
        }} }}''')


def own_log(tmp_path, **changes):
    lines = ["# point nominal: input slew 60 ps, load 6 fF, grid (1, 1)"]
    lines += [f"# case psmux2 {case}: with at point nominal" for case in OWN]
    for case in OWN:
        figures_of_case = {"delay_rise_ps": 270, "delay_fall_ps": 250, "slew_rise_ps": 94, "slew_fall_ps": 67,
                           "energy_rise_fJ": 140, "energy_fall_fJ": 110, "input_cap_fF": 9.9 if case != "s" else 16.6}
        if case == "s":
            figures_of_case["pin_cap_fF"] = 16.6
        for key, value in figures_of_case.items():
            lines.append(f"psmux2_{case}_{key} = {changes.get(f'psmux2_{case}_{key}', value)}")
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    return tmp_path / "command.log"


def test_own_figures_that_match_the_library_pass(tmp_path):
    assert second.compare_own(own_log(tmp_path), TT, config.read_settings(), own_library(), bits=1) == []


@pytest.mark.parametrize("changes, message", [
    ({"psmux2_s_energy_rise_fJ": 280, "psmux2_s_energy_fall_fJ": 220}, "tt psmux2_s_energy_rise_plus_fall: bench 500.00 fJ, library 250.00 fJ"),
    ({"psmux2_s_pin_cap_fF": 8.3}, "tt psmux2_s_pin_cap_fF: bench 8.30 fF, library 16.60 fF, ratio 0.500"),
    ({"psmux2_s_input_cap_fF": 33.2}, "tt psmux2_s_input_cap_fF times 1: bench 33.20 fF"),
    ({"psmux2_s_delay_rise_ps": 250, "psmux2_s_delay_fall_ps": 270, "psmux2_s_slew_rise_ps": 67, "psmux2_s_slew_fall_ps": 94},
     "tt psmux2_s_slew_rise_ps: bench 67.00 ps, library 94.00 ps, ratio 0.713"),
    ({"psmux2_a0_delay_rise_ps": 540}, "tt psmux2 a0: rise over fall delay is 2.160 on the bench and 1.080 in the library"),
    ({"psmux2_a1_slew_fall_ps": 134}, "tt psmux2_a1_slew_fall_ps: bench 134.00 ps, library 67.00 ps, ratio 2.000"),
    ({"psmux2_a0_input_cap_fF": 4.95}, "tt psmux2_a0_input_cap_fF: bench 4.95 fF, library 9.90 fF"),
])
def test_own_figures_catch_a_planted_fault(tmp_path, changes, message):
    problems = second.compare_own(own_log(tmp_path, **changes), TT, config.read_settings(), own_library(), bits=1)
    assert any(message in problem for problem in problems), problems


def test_own_figures_missing_one_fail(tmp_path):
    log = own_log(tmp_path)
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("psmux2_a1_delay_fall")) + "\n")
    problems = second.compare_own(log, TT, config.read_settings(), own_library(), bits=1)
    assert any("no figure psmux2_a1_delay_fall_ps" in problem for problem in problems), problems
