import math
import os
import re
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from matchslice import ROOT, MatchsliceError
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
    shutil.copy(CASES / "slice.lef", build / "lef" / "ms_psbuf_2_s4.lef")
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
TABLES = {"rise": ([20e-12, 180e-12], [2e-15, 80e-15], np.array([[100, 400], [140, 440]]) * 1e-12),
          "fall": ([20e-12, 180e-12], [2e-15, 80e-15], np.array([[130, 300], [150, 320]]) * 1e-12)}
TT = config.Corner("tt", "tt", 1.8, 25)


def test_table_interpolation():
    index_1, index_2, table = TABLES["rise"]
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
REST = {"slew_rise": (*FLAT, np.full((2, 2), 70e-12)), "slew_fall": (*FLAT, np.full((2, 2), 50e-12)),
        "energy": (*FLAT, np.full((2, 2), 28e-15)), "capacitance": 1.9e-15}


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
