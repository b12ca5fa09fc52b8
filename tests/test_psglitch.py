import json
from pathlib import Path

import numpy as np
import pytest

from matchslice import ROOT, MatchsliceError, liberty
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, glitch
from matchslice.characterize.dut import read_dut
from matchslice.characterize.edges import grid

from conftest import CASES, load_script

bench = load_script("psglitch")


@pytest.mark.parametrize("values, pick, wanted", [
    ({0: 0.5, 1: 1.2}, max, 1.2), ({0: 1.2, 1: 0.5}, max, 1.2),
    ({0: 0.4, 1: 0.3}, min, 0.3), ({0: 0.3, 1: 0.4}, min, 0.3),
])
def test_worst_over_bits_in_either_order(values, pick, wanted):
    assert bench.worst(values, pick) == wanted


@pytest.mark.parametrize("values", [{}, {0: None}, {0: float("nan")}, {0: "1.0"}, {0: True}, [1.0]])
def test_worst_refuses_what_is_no_figure(values):
    with pytest.raises(MatchsliceError):
        bench.worst(values, max)


def test_widths_run_from_the_reference_down_to_the_limit_and_the_short_pulse():
    widths = bench.widths_under_test(700e-12, 2800e-12, between=3)
    assert widths[-2] == pytest.approx(700e-12)
    assert widths[-1] == pytest.approx(490e-12)
    assert all(later < earlier for earlier, later in zip(widths, widths[1:]))
    assert widths[0] < 2800e-12


def test_a_limit_above_the_reference_fails():
    with pytest.raises(MatchsliceError, match="not below the reference"):
        bench.widths_under_test(3000e-12, 2800e-12)


def test_disturbance_counts_a_lost_pulse_as_zero_wide():
    assert bench.disturbance(500e-12, None, 20e-12) == pytest.approx(520 / 500)
    assert bench.disturbance(500e-12, -150e-12, 0.0) == pytest.approx(0.3)


def test_limits_are_read_back_per_bit():
    library = liberty.read(CASES / "psglitch" / "limits.lib")
    assert bench.limits(library, "ms_probe_s2", "A", 2) == {0: (pytest.approx(0.7e-9), pytest.approx(0.65e-9)),
                                                            1: (pytest.approx(0.72e-9), pytest.approx(0.66e-9))}


def test_a_pin_without_its_limit_fails():
    library = liberty.read(CASES / "liberty" / "no_width.lib")
    with pytest.raises(MatchsliceError, match="min_pulse_width_high"):
        bench.limits(library, "ms_probe_s2", "A", 1)


def test_a_missing_bit_fails():
    library = liberty.read(CASES / "psglitch" / "limits.lib")
    with pytest.raises(MatchsliceError, match="no pin A\\[2\\]"):
        bench.limits(library, "ms_probe_s2", "A", 3)


def search(**changes):
    return {"slew_index": 0, "load_index": 4, "reference": 2.4e-9, "reset": 4.7e-10, "held": {}, "width": 7e-10} | changes


def entry(*searches, **changes):
    return search(**changes) | {"searches": [search(**changes)] + list(searches)}


def test_conditions_of_the_buffer_come_from_its_input_a():
    found = bench.conditions({"glitch": {"A": {"high": entry()}}}, "A", "high", config.read_settings())
    assert len(found) == 1 and found[0].sets
    assert (found[0].point.slew_index, found[0].point.load_index) == (0, 4)
    assert (found[0].reference, found[0].reset, found[0].held) == (2.4e-9, 4.7e-10, ())


def test_every_search_with_a_boundary_at_the_heaviest_load_is_a_condition():
    record = {"glitch": {"A": {"high": entry(search(slew_index=3, reset=5e-10, reference=3e-9), search(slew_index=1, width=None),
                                             search(slew_index=2, load_index=1), search(slew_index=2), slew_index=4)}}}
    found = bench.conditions(record, "A", "high", config.read_settings())
    assert [(condition.point.slew_index, condition.sets) for condition in found] == [(4, True), (2, False), (3, False)]
    assert (found[2].reference, found[2].reset) == (3e-9, 5e-10)


@pytest.mark.parametrize("record", [
    {}, {"glitch": {"high": entry()}}, {"glitch": {"A": {"low": entry()}}},
    {"glitch": {"A": {"high": entry(slew_index=9)}}}, {"glitch": {"A": {"high": {"slew_index": 0}}}},
    {"glitch": {"A": {"high": entry(reference=float("nan"))}}}, {"glitch": {"A": {"high": entry(reset=0)}}},
    {"glitch": {"A": {"high": {key: value for key, value in entry().items() if key != "held"}}}},
    {"glitch": {"A": {"high": entry(held=[["S", 0]])}}}, {"glitch": {"A": {"high": entry(held={"S": 2})}}},
    {"glitch": {"A": {"high": entry(held={"S": "0"})}}},
    {"glitch": {"A": {"high": {key: value for key, value in entry().items() if key != "searches"}}}},
    {"glitch": {"A": {"high": entry() | {"searches": {"slew_index": 0}}}}},
    {"glitch": {"A": {"high": entry(search(slew_index=7))}}}, {"glitch": {"A": {"high": entry(search(width="7e-10"))}}},
    {"glitch": {"A": {"high": entry(search(width=float("inf")))}}}, {"glitch": {"A": {"high": entry(search(reset=None))}}},
    {"glitch": {"A": {"high": entry({"slew_index": 2, "load_index": 4, "held": {}, "width": 7e-10})}}},
])
def test_an_unusable_record_fails(record):
    with pytest.raises(MatchsliceError, match=r"glitch\.A\.high"):
        bench.conditions(record, "A", "high", config.read_settings())


# the mux: a table per input, S one pin for every bit

MUX = json.loads((CASES / "psglitch" / "mux_record.json").read_text())
MUX_LIBRARY = liberty.read(CASES / "psglitch" / "mux_limits.lib")
MUX_FUNCTION = cell_of_slice("ms_psmux2_1_s4").function("X")
TT = config.Corner("tt", "tt", 1.8, 25)


def test_conditions_of_each_mux_input_carry_its_side_state():
    settings = config.read_settings()
    first, *others = bench.conditions(MUX, "S", "high", settings)
    assert (first.point.slew_index, first.point.load_index, first.reference, first.reset) == (1, 4, 2.9e-9, 5.4e-10)
    assert first.held == (("A0", 1), ("A1", 0)) and first.sets
    assert [(other.point.slew_index, other.held) for other in others] == [(0, (("A0", 1), ("A1", 0))), (1, (("A0", 0), ("A1", 1)))]
    assert [bench.conditions(MUX, "S", "high", settings)[index].name(True) for index in (0, 2)] == ["slew60_a0hi_a1lo", "slew60_a0lo_a1hi"]
    assert [condition.held for condition in bench.conditions(MUX, "A1", "low", settings)] == [(("S", 1), ("A0", 1))]


def test_limits_of_a_spine_are_its_one_pin_for_every_bit():
    assert bench.limits(MUX_LIBRARY, "ms_psmux2_1_s4", "S", 2, spine=True) == {
        0: (pytest.approx(0.81e-9), pytest.approx(0.78e-9)), 1: (pytest.approx(0.81e-9), pytest.approx(0.78e-9))}
    assert bench.limits(MUX_LIBRARY, "ms_psmux2_1_s4", "A1", 2)[1] == (pytest.approx(0.74e-9), pytest.approx(0.66e-9))


@pytest.mark.parametrize("port, spine, message", [("S", False, r"no pin S\[0\]"), ("A0", True, "no pin A0 in")])
def test_a_spine_read_as_a_bus_or_a_bus_as_a_spine_fails(port, spine, message):
    with pytest.raises(MatchsliceError, match=message):
        bench.limits(MUX_LIBRARY, "ms_psmux2_1_s4", port, 2, spine)


def mux_runs(tmp_path, record=MUX, arrangement=glitch.TRAINS):
    """{case label: [(kind, arc, trains, deck, limits)]} of one arrangement where each Liberty value was set."""
    dut = read_dut(CASES / "psglitch" / "mux_slice.spice", "ms_psmux2_1_s4")
    header = f'.include "{CASES / "psorder" / "header.spice"}"'
    cases = {case.label: case for case in bench.SLICES["ms_psmux2_1_s4"].cases}
    found = {label: bench.prepare(dut, MUX_FUNCTION, TT, header, case, MUX_LIBRARY, record, config.read_settings(), tmp_path, "psmux2")
             for label, case in cases.items()}
    return {label: [(run.kind, run.arc, run.trains, run.deck, run.bounds) for run in runs
                    if run.arrangement is arrangement and run.condition.sets] for label, runs in found.items()}


def test_a_bus_input_takes_a_train_a_bit_with_its_side_held(tmp_path):
    runs = mux_runs(tmp_path)
    kind, arc, trains, deck, bounds = runs["a0"][0]
    assert kind == "high" and arc.sense == "positive_unate" and arc.held == (("S", 0), ("A1", 1))
    assert [train.widths[-2] for train in trains] == [pytest.approx(0.71e-9), pytest.approx(0.73e-9)]
    lines = deck.text.splitlines()
    assert sum(line.startswith(("va0_0 a0_0 0 pwl(", "va0_1 a0_1 0 pwl(")) for line in lines) == 2
    assert "va1_0 a1_0 0 1.8" in lines and "va1_1 a1_1 0 1.8" in lines and "vs_0 s_0 0 0" in lines
    assert deck.folder == tmp_path / "a0" / "trains" / "high" / "slew20"


def test_the_spine_takes_one_train_that_every_bit_sees(tmp_path):
    for kind, arc, trains, deck, bounds in mux_runs(tmp_path)["s"]:
        lines = deck.text.splitlines()
        assert [line.split()[0] for line in lines if line.startswith("vs_")] == ["vs_0"]
        assert not any(line.startswith(("va0_", "va1_")) and "pwl" in line for line in lines)
        assert {train for train in trains} == {trains[0]} and trains[0].widths[-2] == pytest.approx(bounds[0][kind == "low"])
        assert all(f"cload_{bit} x_{bit} 0 {trains[0].point.load:.6e}" in lines for bit in range(2))
        assert "wrdata pulses.txt v(x_0) v(x_1)" in lines
    high, low = mux_runs(tmp_path)["s"]
    assert high[1].sense == "negative_unate" and high[1].held == (("A0", 1), ("A1", 0))
    assert "va0_0 a0_0 0 1.8" in high[3].text and "va1_1 a1_1 0 0" in high[3].text
    assert low[1].sense == "positive_unate" and "va1_1 a1_1 0 1.8" in low[3].text


def test_each_input_is_driven_in_both_arrangements(tmp_path):
    dut = read_dut(CASES / "psglitch" / "mux_slice.spice", "ms_psmux2_1_s4")
    header = f'.include "{CASES / "psorder" / "header.spice"}"'
    case = bench.SLICES["ms_psmux2_1_s4"].cases[0]
    runs = bench.prepare(dut, MUX_FUNCTION, TT, header, case, MUX_LIBRARY, MUX, config.read_settings(), tmp_path, "psmux2")
    assert [(run.arrangement.name, run.kind, run.deck.folder.name) for run in runs] == [
        ("trains", "high", "slew20"), ("settled", "high", "slew20"), ("trains", "high", "slew180"), ("settled", "high", "slew180"),
        ("trains", "low", "slew180"), ("settled", "low", "slew180")]
    assert len({run.deck.folder for run in runs}) == 6


def test_each_condition_takes_its_own_reference_and_reset(tmp_path):
    dut = read_dut(CASES / "psglitch" / "mux_slice.spice", "ms_psmux2_1_s4")
    header = f'.include "{CASES / "psorder" / "header.spice"}"'
    case = bench.SLICES["ms_psmux2_1_s4"].cases[0]
    runs = bench.prepare(dut, MUX_FUNCTION, TT, header, case, MUX_LIBRARY, MUX, config.read_settings(), tmp_path, "psmux2")
    other = next(run for run in runs if run.deck.folder.name == "slew180" and run.kind == "high" and run.arrangement is glitch.TRAINS)
    assert [(train.reference, train.reset, train.point.slew_index) for train in other.trains] == [(3.1e-9, 5.6e-10, 2)] * 2
    assert [train.widths[-2] for train in other.trains] == [pytest.approx(0.71e-9), pytest.approx(0.73e-9)]
    assert other.deck.name == "psglitch psmux2_a0 trains high slew180"


def test_a_spine_searched_in_two_side_states_is_driven_in_each(tmp_path):
    dut = read_dut(CASES / "psglitch" / "mux_slice.spice", "ms_psmux2_1_s4")
    header = f'.include "{CASES / "psorder" / "header.spice"}"'
    case = bench.SLICES["ms_psmux2_1_s4"].cases[2]
    runs = [run for run in bench.prepare(dut, MUX_FUNCTION, TT, header, case, MUX_LIBRARY, MUX, config.read_settings(), tmp_path,
                                         "psmux2") if run.kind == "high" and run.arrangement is glitch.TRAINS]
    assert [run.deck.folder.name for run in runs] == ["slew60_a0hi_a1lo", "slew20_a0hi_a1lo", "slew60_a0lo_a1hi"]
    assert [run.arc.sense for run in runs] == ["negative_unate", "negative_unate", "positive_unate"]
    assert "va0_0 a0_0 0 0" in runs[2].deck.text and "va1_1 a1_1 0 1.8" in runs[2].deck.text


def test_a_settled_bus_input_takes_the_limit_and_the_short_pulse_a_stagger_apart(tmp_path):
    kind, arc, trains, deck, bounds = mux_runs(tmp_path, arrangement=glitch.SETTLED)["a0"][0]
    assert [train.widths for train in trains] == [(pytest.approx(0.71e-9), pytest.approx(0.497e-9)),
                                                  (pytest.approx(0.73e-9), pytest.approx(0.511e-9))]
    assert [train.reference for train in trains] == [MUX["glitch"]["A0"]["high"]["reference"]] * 2
    starts = [train.starts() for train in trains]
    assert starts[1][0] - starts[0][0] == pytest.approx(glitch.STAGGER)
    assert [later - earlier for earlier, later in zip(starts[0], starts[0][1:])] == [pytest.approx(glitch.SETTLED_PERIOD)] * 2
    assert deck.folder == tmp_path / "a0" / "settled" / "high" / "slew20"
    assert deck.name == "psglitch psmux2_a0 settled high slew20"


def test_a_settled_spine_is_driven_on_every_bit_at_once(tmp_path):
    for kind, arc, trains, deck, bounds in mux_runs(tmp_path, arrangement=glitch.SETTLED)["s"]:
        assert {train for train in trains} == {trains[0]} and trains[0].lag == 0
        assert trains[0].period == glitch.SETTLED_PERIOD
        assert len([line for line in deck.text.splitlines() if line.startswith("vs_0 s_0 0 pwl(")]) == 1


def test_staggered_bits_are_each_read_at_their_own_pulses(tmp_path):
    kind, arc, trains, deck, bounds = mux_runs(tmp_path, arrangement=glitch.SETTLED)["a1"][1]
    offset = 15e-12
    limits = [train.widths[0] for train in trains]
    write_outputs(deck, trains, True, [[trains[0].reference + offset, limits[0] * 1.12 + offset, None],
                                        [trains[1].reference + offset, limits[1] + offset, trains[1].widths[1] * 0.6 + offset]])
    result, entry = bench.read(kind, arc, trains, deck, bounds, 1.8)
    assert result["excess"][0] == pytest.approx(0.02 * limits[0], abs=0.1e-12)
    assert result["excess"][1] == pytest.approx(-0.1 * limits[1], abs=0.1e-12)
    assert result["disturbance"][1] == pytest.approx(0.4, rel=1e-3)
    assert entry["period"] == glitch.SETTLED_PERIOD
    assert [entry["bits"][bit]["lag"] for bit in range(2)] == [0, pytest.approx(glitch.STAGGER)]


def test_settled_figures_carry_the_arrangement_and_trains_keep_the_names():
    given = {"a0": results(-2e-12, 0.45), "s": results(1.5e-12, 0.4)}
    assert bench.prefix_of("psmux2", glitch.TRAINS) == "psmux2"
    found = bench.figures(bench.prefix_of("psmux2", glitch.SETTLED), given)
    assert found["psmux2_settled_high_excess_at_mpw_ps"] == pytest.approx(1.5)
    assert found["psmux2_settled_low_disturbance_at_0p7"] == pytest.approx(0.4)
    assert found["psmux2_settled_a0_high_excess_bit1_ps"] == pytest.approx(-2)


def test_settled_widths_are_the_limit_and_the_short_pulse():
    assert bench.settled_widths(700e-12, 2800e-12) == (pytest.approx(700e-12), pytest.approx(490e-12))
    with pytest.raises(MatchsliceError, match="not below the reference"):
        bench.settled_widths(2800e-12, 2800e-12)


def test_a_side_state_that_leaves_an_input_floating_fails(tmp_path):
    record = json.loads(json.dumps(MUX))
    record["glitch"]["A1"]["low"]["held"] = {"S": 1}
    with pytest.raises(MatchsliceError, match=r"port A0\[0\], A0\[1\] of ms_psmux2_1_s4 is neither driven, loaded nor held"):
        mux_runs(tmp_path, record)


def test_a_side_state_that_shuts_the_input_out_fails(tmp_path):
    record = json.loads(json.dumps(MUX))
    record["glitch"]["A0"]["high"]["held"] = {"S": 1, "A1": 0}
    with pytest.raises(MatchsliceError, match="X does not follow A0 with S=1, A1=0"):
        mux_runs(tmp_path, record)


def write_outputs(deck, trains, falls, outputs):
    """pulses.txt with each bit's output pulses of the given widths, None for a lost pulse, 50 ps after each input."""
    edge = 20e-12
    end = trains[0].end + 1e-9
    columns = []
    for bit, widths in enumerate(outputs):
        rest, active = (1.8, 0.0) if falls else (0.0, 1.8)
        points = [(0.0, rest)]
        for start, width in zip(trains[bit].starts(), widths):
            if width is not None:
                at = start + 50e-12
                points += [(at - edge / 2, rest), (at + edge / 2, active), (at + width - edge / 2, active), (at + width + edge / 2, rest)]
        points.append((end, rest))
        columns.append(points)
    times = sorted({round(time * 1e15) / 1e15 for points in columns for time, _ in points})
    values = [np.interp(times, [time for time, _ in points], [volts for _, volts in points]) for points in columns]
    lines = ["time " + " ".join(f"v(x_{bit})" for bit in range(len(outputs)))]
    lines += [" ".join(f"{value:.9e}" for value in (time, *(column[row] for column in values))) for row, time in enumerate(times)]
    Path(deck.folder).mkdir(parents=True, exist_ok=True)
    (Path(deck.folder) / "pulses.txt").write_text("\n".join(lines) + "\n")


def test_each_bit_of_the_spine_is_read_against_the_one_limit(tmp_path):
    kind, arc, trains, deck, bounds = mux_runs(tmp_path)["s"][0]
    assert arc.sense == "negative_unate"
    offset, widths = 10e-12, trains[0].widths
    limit, short = widths[-2], widths[-1]
    kept = [trains[0].reference + offset] + [width + offset for width in widths[:-2]]
    write_outputs(deck, trains, True, [kept + [limit * 1.09 + offset, None], kept + [limit * 1.12 + offset, short * 1.5 + offset]])
    result, entry = bench.read(kind, arc, trains, deck, bounds, 1.8)
    assert result["excess"][0] == pytest.approx(-0.01 * limit, abs=0.1e-12)
    assert result["excess"][1] == pytest.approx(0.02 * limit, abs=0.1e-12)
    assert result["disturbance"][0] == pytest.approx((short + offset) / short, rel=1e-3)
    assert result["disturbance"][1] == pytest.approx(0.5, rel=1e-3)
    assert result["limit"] == {0: pytest.approx(0.81e-9), 1: pytest.approx(0.81e-9)}
    assert entry["held"] == {"A0": 1, "A1": 0} and (entry["slew_index"], entry["load_index"]) == (1, 4)
    merged = bench.over_conditions([(bench.conditions(MUX, "S", "high", config.read_settings())[0], result)])
    found = bench.figures("psmux2", {"s": {"high": merged, "low": merged}})
    assert found["psmux2_high_excess_at_mpw_ps"] == pytest.approx(0.02 * limit * 1e12, abs=0.1)
    assert found["psmux2_high_disturbance_at_0p7"] == pytest.approx(0.5, rel=1e-3)


def test_an_output_that_does_not_come_back_fails(tmp_path):
    kind, arc, trains, deck, bounds = mux_runs(tmp_path)["s"][0]
    widths = [trains[0].reference] + list(trains[0].widths)
    widths[3] = 1e-6
    write_outputs(deck, trains, True, [widths, widths])
    with pytest.raises(MatchsliceError, match="does not come back"):
        bench.read(kind, arc, trains, deck, bounds, 1.8)


def test_a_missing_output_file_fails(tmp_path):
    kind, arc, trains, deck, bounds = mux_runs(tmp_path)["a1"][1]
    with pytest.raises(MatchsliceError, match="pulses.txt: cannot read the waveform"):
        bench.read(kind, arc, trains, deck, bounds, 1.8)


def results(excess, disturbance, bits=2):
    return {kind: {"excess": {bit: excess for bit in range(bits)}, "disturbance": {bit: disturbance for bit in range(bits)},
                   "limit": {bit: 0.7e-9 for bit in range(bits)}, "slews": {20: excess}} for kind in bench.KINDS}


@pytest.mark.parametrize("order", [("a0", "a1", "s"), ("s", "a1", "a0")])
def test_the_worst_over_inputs_in_either_order(order):
    given = {"a0": results(-2e-12, 0.45), "a1": results(0.5e-12, 0.52), "s": results(-1e-12, 0.31)}
    found = bench.figures("psmux2", {label: given[label] for label in order})
    assert found["psmux2_high_excess_at_mpw_ps"] == pytest.approx(0.5)
    assert found["psmux2_low_disturbance_at_0p7"] == pytest.approx(0.31)
    assert found["psmux2_s_high_excess_at_mpw_ps"] == pytest.approx(-1)
    assert found["psmux2_a1_low_disturbance_bit1"] == pytest.approx(0.52)
    assert found["psmux2_a0_high_limit_bit0_ps"] == pytest.approx(700)


def test_the_worst_bit_of_one_input_sets_the_slice():
    given = {"a0": results(-2e-12, 0.45), "s": results(-1e-12, 0.5)}
    given["a0"]["low"]["excess"][1] = 3e-12
    given["s"]["high"]["disturbance"][0] = 0.2
    found = bench.figures("psmux2", given)
    assert found["psmux2_low_excess_at_mpw_ps"] == pytest.approx(3)
    assert found["psmux2_high_excess_at_mpw_ps"] == pytest.approx(-1)
    assert found["psmux2_high_disturbance_at_0p7"] == pytest.approx(0.2)


def test_the_buffer_keeps_its_names():
    found = bench.figures("psbuf", {"": results(-1e-12, 0.4, bits=4)})
    assert set(found) == {f"psbuf_{kind}_{what}_bit{bit}{unit}" for kind in bench.KINDS for bit in range(4)
                          for what, unit in (("excess", "_ps"), ("disturbance", ""), ("limit", "_ps"))} | {
        "psbuf_high_excess_at_mpw_ps", "psbuf_high_disturbance_at_0p7", "psbuf_low_excess_at_mpw_ps", "psbuf_low_disturbance_at_0p7",
        "psbuf_high_excess_slew20_ps", "psbuf_low_excess_slew20_ps"}


@pytest.mark.parametrize("given, message", [
    ({}, "no input was measured"),
    ({"a0": results(0, 0.4), "s": {"high": results(0, 0.4)["high"]}}, "psmux2_s has no low result"),
    ({"a0": results(0, 0.4), "s": results(float("nan"), 0.4)}, r"psmux2_s high bit 0 has no number \(nan\)"),
    ({"a0": results(0, 0.4), "s": results(0, None)}, r"psmux2_s high bit 0 has no number \(None\)"),
    ({"a0": results(0, 0.4), "s": results(0, 0.4) | {"low": {"excess": {0: 0}, "disturbance": {}, "limit": {0: 1e-9}, "slews": {20: 0}}}},
     "psmux2_s low: the excess, disturbance and limit do not cover the same bits"),
    ({"a0": results(0, 0.4), "s": results(0, 0.4) | {"high": {"excess": {}, "disturbance": {}, "limit": {}, "slews": {20: 0}}}},
     "no figure to choose from"),
    ({"a0": results(0, 0.4), "s": results(0, 0.4) | {"low": {"excess": {0: 0}, "disturbance": {0: 0.4}, "limit": {0: 1e-9}}}},
     "psmux2_s has no low result"),
    ({"a0": results(0, 0.4), "s": results(0, 0.4) | {"low": results(0, 0.4)["low"] | {"slews": {}}}},
     "psmux2_s low: no slew was driven"),
    ({"a0": results(0, 0.4), "s": results(0, 0.4) | {"low": results(0, 0.4)["low"] | {"slews": {60: None}}}},
     r"psmux2_s low at 60 ps has no number \(None\)"),
])
def test_a_missing_or_garbled_result_fails(given, message):
    with pytest.raises(MatchsliceError, match=message):
        bench.figures("psmux2", given)


def test_the_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MatchsliceError, match="SIGNOFF_NETLIST is not set"):
        bench.main()


def condition(slew_index, sets=False, held=()):
    settings = config.read_settings()
    point = next(point for point in grid(settings) if (point.slew_index, point.load_index) == (slew_index, 4))
    return bench.Condition(point, 3e-9, 5e-10, held, sets)


def measured(excess, disturbance):
    return {"excess": dict(enumerate(excess)), "disturbance": dict(enumerate(disturbance)), "limit": {0: 0.7e-9, 1: 0.72e-9}}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_each_bit_takes_its_greatest_excess_over_the_conditions_in_either_order(order):
    given = [(condition(0, sets=True), measured([0.1e-12, 0.9e-12], [0.4, 0.45])), (condition(2), measured([1.5e-12, -0.2e-12], [0.2, 0.1])),
             (condition(2, held=(("A0", 0),)), measured([-1e-12, 0.3e-12], [0.1, 0.1]))]
    merged = bench.over_conditions([given[index] for index in order])
    assert merged["excess"] == {0: pytest.approx(1.5e-12), 1: pytest.approx(0.9e-12)}
    assert merged["disturbance"] == {0: 0.4, 1: 0.45}
    assert merged["limit"] == {0: 0.7e-9, 1: 0.72e-9}
    assert merged["slews"] == {20: pytest.approx(0.9e-12), 180: pytest.approx(1.5e-12)}


@pytest.mark.parametrize("given, message", [
    ([(condition(0), measured([0, 0], [0.4, 0.4]))], "0 results where the Liberty value was set"),
    ([(condition(0, sets=True), measured([0, 0], [0.4, 0.4])), (condition(1, sets=True), measured([0, 0], [0.4, 0.4]))],
     "2 results where the Liberty value was set"),
    ([(condition(0, sets=True), measured([0, 0], [0.4, 0.4])), (condition(1), measured([0], [0.4]))], "do not cover the same bits"),
    ([(condition(0, sets=True), measured([0, float("nan")], [0.4, 0.4]))], r"has no number \(nan\)"),
])
def test_conditions_that_cannot_be_merged_fail(given, message):
    with pytest.raises(MatchsliceError, match=message):
        bench.over_conditions(given)
