import re

import pytest

from matchslice import MatchsliceError
from matchslice.cells import read_cell
from matchslice.characterize import config, edges
from matchslice.characterize.dut import read_dut
from matchslice.characterize.library import slowest

from conftest import CASES

VDD = 1.8
POINT = edges.Point(1, 1, 0.06e-9, 10e-15)
ARC = edges.Arc("A", "X", reset_nets=("outr", "outf"))


def pulse(level, start, end, base=0.0):
    return [(start, base), (start, base + level), (end, base + level), (end, base)]


def write(path, columns, end):
    """A wrdata file of piecewise linear vectors, sampled at every corner of every vector."""
    times = sorted({0.0, end, *(time for points in columns.values() for time, _ in points)})

    def value(points, time):
        if time <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    # a step drawn as two points at one time becomes two rows a femtosecond apart
    rows, seen = [], set()
    for time in times:
        while time in seen:
            time += 1e-15
        seen.add(time)
        rows.append(" ".join([f"{time:.9e}"] + [f"{value(points, time):.9e}" for points in columns.values()]))
    path.write_text("time " + " ".join(columns) + "\n" + "\n".join(rows) + "\n")
    return path


def slot_waves(tmp_path, tail=0.0, settle=VDD):
    """One bit: X rises 100 ps after A with a 60 ps 20-80% slew, and falls 200 ps after A with 120 ps."""
    transient = edges.Transient([POINT])
    end = transient.end + edges.TAIL
    (rise_start, _), (fall_start, fall_end) = transient.window(0, 0), transient.window(0, 1)
    columns = {
        "v(a_0)": [(0, 0), (0.2e-9, 0), (0.3e-9, VDD), (3.45e-9, VDD), (3.55e-9, 0)],
        "v(x_0)": [(0, 0), (0.3e-9, 0), (0.4e-9, VDD), (3.6e-9, VDD), (3.8e-9, 0)],
        "i(va_0)": [(0, 0), (0.2e-9, 0), (0.2e-9, -90e-6), (0.3e-9, -90e-6), (0.3e-9, 0),
                    (3.45e-9, 0), (3.45e-9, 90e-6), (3.55e-9, 90e-6), (3.55e-9, 0)],
        "v(xdut.xbit_0_outr)": [(0, VDD), (0.55e-9, VDD), (0.65e-9, 0), (4.05e-9, 0), (4.15e-9, VDD)],
        "v(xdut.xbit_0_outf)": [(0, VDD), (0.75e-9, VDD), (0.85e-9, 0), (3.85e-9, 0), (3.95e-9, VDD)],
        "i(vvdd)": [(0, -1e-9), (0.3e-9, -1e-9), (0.3e-9, -100e-6 - 1e-9), (0.5e-9, -100e-6 - 1e-9), (0.5e-9, -1e-9),
                    (3.6e-9, -1e-9), (3.6e-9, -50e-6 - 1e-9), (3.8e-9, -50e-6 - 1e-9), (3.8e-9, -1e-9)],
    }
    if tail:
        # a 100 ps current late in the rising slot, of the given energy
        at = rise_start + 0.9 * (transient.window(0, 0)[1] - rise_start)
        current = tail / VDD / 100e-12
        columns["i(vvdd)"] = sorted(columns["i(vvdd)"] + [(at, -1e-9), (at, -1e-9 - current), (at + 100e-12, -1e-9 - current),
                                                          (at + 100e-12, -1e-9)], key=lambda point: point[0])
    if settle != VDD:
        columns["v(x_0)"] = [(0, 0), (0.3e-9, 0), (0.4e-9, VDD), (0.5e-9, settle), (3.6e-9, settle), (3.8e-9, 0)]
    names = edges.probes(ARC, 1)
    assert sorted(names) == sorted(columns)
    return write(tmp_path / "edges0.txt", {name: columns[name] for name in names}, end), transient


def test_edge_figures_match_hand_calculation(tmp_path):
    path, transient = slot_waves(tmp_path)
    rise, fall = edges.analyse(path, transient, ARC, VDD, "case")[0]
    assert rise.delay == pytest.approx(100e-12, abs=1e-15)
    assert fall.delay == pytest.approx(200e-12, abs=1e-15)
    assert rise.slew == pytest.approx(60e-12, abs=1e-15)
    assert fall.slew == pytest.approx(120e-12, abs=1e-15)

    # 100 uA for 200 ps at 1.8 V is 36 fJ, less the load's 10 fF times 1.8 V squared
    assert rise.energy == pytest.approx(36e-15 - 32.4e-15, rel=1e-3)
    assert fall.energy == pytest.approx(18e-15, rel=1e-3)

    # 90 uA for 100 ps is 9 fC, over 1.8 V
    assert rise.capacitance == pytest.approx(5e-15, rel=1e-3)
    assert fall.capacitance == pytest.approx(5e-15, rel=1e-3)
    assert rise.reset == pytest.approx(0.45e-9, abs=1e-15)
    assert fall.reset == pytest.approx(0.4e-9, abs=1e-15)


def test_quiet_tail_just_inside_passes(tmp_path):
    path, transient = slot_waves(tmp_path, tail=0.06e-15)
    rise, _ = edges.analyse(path, transient, ARC, VDD, "case")[0]
    assert rise.energy == pytest.approx(36.06e-15 - 32.4e-15, rel=1e-3)


def test_quiet_tail_just_past_fails(tmp_path):
    # the limit is 0.2% of 36 fJ, 0.072 fJ
    path, transient = slot_waves(tmp_path, tail=0.08e-15)
    with pytest.raises(MatchsliceError, match="still draws"):
        edges.analyse(path, transient, ARC, VDD, "case")


def test_output_short_of_its_rail_fails(tmp_path):
    path, transient = slot_waves(tmp_path, settle=VDD * 0.985)
    with pytest.raises(MatchsliceError, match="not at its rail"):
        edges.analyse(path, transient, ARC, VDD, "case")


def test_output_within_one_percent_passes(tmp_path):
    path, transient = slot_waves(tmp_path, settle=VDD * 0.995)
    edges.analyse(path, transient, ARC, VDD, "case")


def test_wrong_way_output_fails(tmp_path):
    path, transient = slot_waves(tmp_path)
    with pytest.raises(MatchsliceError, match="0 times the way the arc says and 1 times the other way"):
        edges.analyse(path, transient, edges.Arc("A", "X", "negative_unate", reset_nets=("outr", "outf")), VDD, "case")


def test_plan_covers_every_point_once_and_the_spread_point_on_every_bit():
    settings = config.read_settings()
    transients = edges.plan(settings, 4)
    seen = [(point.slew_index, point.load_index) for transient in transients[:-1] for point in transient.points if point]
    every = [(point.slew_index, point.load_index) for point in edges.grid(settings)]
    assert sorted(seen + [edges.SPREAD]) == sorted(every)
    assert all(point and (point.slew_index, point.load_index) == edges.SPREAD for point in transients[-1].points)


def test_plan_turns_the_bits():
    settings = config.read_settings()
    first = edges.plan(settings, 4)[:4]
    slowest = [max(range(4), key=lambda bit: transient.points[bit].slew if transient.points[bit] else -1) for transient in first]
    assert len(set(slowest)) > 1


def test_slots_do_not_overlap():
    transient = edges.plan(config.read_settings(), 4)[0]
    windows = sorted(transient.window(bit, turn) for bit in range(4) for turn in (0, 1))
    assert all(earlier[1] <= later[0] + 1e-18 for earlier, later in zip(windows, windows[1:]))
    assert windows[-1][1] <= transient.end + 1e-18


def test_arc_takes_its_sense_from_the_function():
    buffer = read_cell(CASES / "liberty" / "ms_probe" / "cell.toml")
    assert edges.arc_of(buffer, "X") == edges.Arc("A", "X", "positive_unate")
    inverter = read_cell(CASES / "kitcompare" / "ms_inv_1" / "cell.toml")
    assert edges.arc_of(inverter, inverter.outputs[0]).sense == "negative_unate"


def test_an_output_of_two_inputs_is_refused():
    with pytest.raises(MatchsliceError, match="reads 2 inputs"):
        edges.arc_of(read_cell(CASES / "characterize" / "two_inputs" / "cell.toml"), "X")


# the mux and its spine

MUX = read_cell(CASES / "characterize" / "mux" / "cell.toml")
SPINES = ("S",)


def mux_arc(related, sense, **held):
    return edges.Arc(related, "X", sense, tuple(held.items()), ("outr", "outf"), SPINES)


def test_mux_timings_from_the_function():
    found = {timing.related: timing for timing in edges.timings(MUX)}
    assert list(found) == ["A0", "A1", "S"]
    assert found["A0"].arcs == (mux_arc("A0", "positive_unate", S=0, A1=0), mux_arc("A0", "positive_unate", S=0, A1=1))
    assert found["A1"].arcs == (mux_arc("A1", "positive_unate", S=1, A0=0), mux_arc("A1", "positive_unate", S=1, A0=1))
    assert found["S"].arcs == (mux_arc("S", "positive_unate", A0=0, A1=1), mux_arc("S", "negative_unate", A0=1, A1=0))
    assert [found[port].sense for port in found] == ["positive_unate", "positive_unate", "non_unate"]
    assert found["S"].on_spine and not found["A0"].on_spine
    assert found["A0"].arcs[1].when(2) == "!S&A1[2]"
    assert found["S"].arcs[1].when(0) == "A0[0]&!A1[0]"


def test_buffer_timing_has_one_arc_with_no_condition():
    timing, = edges.timings(read_cell(CASES / "liberty" / "ms_probe" / "cell.toml"))
    assert timing.arcs == (edges.Arc("A", "X", "positive_unate"),)
    assert timing.arcs[0].when(0) == ""


def test_an_input_that_the_slice_lacks_is_refused():
    with pytest.raises(MatchsliceError, match="X reads B, which the slice has no port for"):
        edges.timings(read_cell(CASES / "characterize" / "two_inputs" / "cell.toml"))


def test_fitting_groups_pass():
    function = MUX.function("X")
    edges.check_fit(function, "A0", "positive_unate", {"S": 0, "A1": 1}, "case")
    edges.check_fit(function, "A0", "positive_unate", {"S": 0}, "case")
    edges.check_fit(function, "S", "non_unate", {}, "case")
    edges.check_fit(function, "S", "negative_unate", {"A0": 1, "A1": 0}, "case")


@pytest.mark.parametrize("related, sense, held, message", [
    ("A0", "positive_unate", {"S": 1, "A1": 0}, "A0 never moves X at S=1 A1=0"),
    ("A0", "negative_unate", {"S": 0, "A1": 0}, "negative_unate does not fit the function, by which A0 moves X positive_unate"),
    ("A0", "non_unate", {"S": 0}, "non_unate does not fit"),
    ("S", "positive_unate", {}, "positive_unate does not fit the function, by which S moves X negative_unate and positive_unate"),
    ("S", "positive_unate", {"A0": 1, "A1": 0}, "by which S moves X negative_unate at A0=1 A1=0"),
    ("A0", "positive_unate", {"B": 0}, "names B, which X does not read"),
    ("B", "positive_unate", {}, "X does not read B"),
    ("A1", "rising_unate", {}, "no timing sense rising_unate"),
])
def test_groups_that_do_not_fit_the_function_fail(related, sense, held, message):
    with pytest.raises(MatchsliceError, match=message):
        edges.check_fit(MUX.function("X"), related, sense, held, "case")


def test_plan_covers_every_point_in_every_side_state():
    settings = config.read_settings()
    arcs = [mux_arc("A0", "positive_unate", S=0, A1=0), mux_arc("A0", "positive_unate", S=0, A1=1)]
    transients = edges.plan(settings, 4, arcs=arcs)
    assert len(transients) == 14
    seen = [(point.slew_index, point.load_index, arc) for transient in transients[:-2]
            for point, arc in zip(transient.points, transient.arcs) if point]
    every = [(point.slew_index, point.load_index, arc) for point in edges.grid(settings) for arc in arcs
             if (point.slew_index, point.load_index) != edges.SPREAD]
    assert sorted(seen, key=repr) == sorted(every, key=repr)
    for transient, arc in zip(transients[-2:], arcs):
        assert transient.arcs == [arc] * 4
        assert all((point.slew_index, point.load_index) == edges.SPREAD for point in transient.points)

    # every bit sees both side states
    for bit in range(4):
        assert {transient.arcs[bit] for transient in transients[:-2] if transient.points[bit]} == set(arcs)


def test_a_transient_holds_each_bit_in_its_side_state():
    point = edges.grid(config.read_settings())[0]
    low, high = mux_arc("A0", "positive_unate", S=0, A1=0), mux_arc("A0", "positive_unate", S=0, A1=1)
    transient = edges.Transient([point, point, None], [low, high, None])
    assert transient.levels(low) == {"A0[0]": 0, "S": 0, "A1[0]": 0, "A0[1]": 0, "A1[1]": 1, "A0[2]": 0, "A1[2]": 0}
    assert [slot.flips for slot in transient.slots(low)] == [(("A0[0]", True),), (("A0[1]", True),), (("A0[0]", False),), (("A0[1]", False),)]


def test_a_transient_with_the_spine_at_both_levels_fails():
    point = edges.grid(config.read_settings())[0]
    transient = edges.Transient([point, point], [mux_arc("A0", "positive_unate", S=0, A1=0), mux_arc("A1", "positive_unate", S=1, A0=0)])
    with pytest.raises(MatchsliceError, match="holds S at both levels"):
        transient.levels(None)


def test_spine_plan_moves_every_bit_at_one_load():
    settings = config.read_settings()
    arcs = [mux_arc("S", "positive_unate", A0=0, A1=1), mux_arc("S", "negative_unate", A0=1, A1=0)]
    transients = edges.spine_plan(settings, 4, arcs)
    assert len(transients) == len(settings.loads)
    for load, transient in enumerate(transients):
        slots = transient.slots()
        assert transient.loads() == [settings.loads[load]] * 4
        assert len(slots) == 2 * len(settings.slews) * 2 + 1
        assert all(earlier.end <= later.start + 1e-18 for earlier, later in zip(slots, slots[1:]))
        assert slots[-1].end == transient.end

        # one side state, the swap of every bit's data inputs, then the other
        swap = slots[2 * len(settings.slews)]
        assert not swap.measured
        assert sorted(swap.flips) == sorted((f"{port}[{bit}]", port == "A0") for port in ("A0", "A1") for bit in range(4))
        measured = [slot for slot in slots if slot.measured]
        assert all(slot.flips[0][0] == "S" and [entry.bit for entry in slot.measured] == [0, 1, 2, 3] for slot in measured)
        assert [slot.flips[0][1] for slot in measured] == [True, False] * 2 * len(settings.slews)
        assert [slot.measured[0].arc for slot in measured] == [arcs[0]] * 10 + [arcs[1]] * 10
        assert {slot.measured[0].point.slew_index for slot in measured} == set(range(len(settings.slews)))
    assert transients[0].levels() == {"S": 0} | {f"A{data}[{bit}]": data for bit in range(4) for data in (0, 1)}


def test_spine_transient_of_two_loads_is_refused():
    points = edges.grid(config.read_settings())
    with pytest.raises(MatchsliceError, match="one load"):
        edges.SpineTransient([(mux_arc("S", "positive_unate", A0=0, A1=1), points[:2])], 4)


def spine_waves(tmp_path):
    """Two bits that rise together 100 ps after S, and fall 200 ps after it, at 10 fF each."""
    arc = edges.Arc("S", "X", "positive_unate", (("A0", 0), ("A1", 1)), ("outr", "outf"), SPINES)
    transient = edges.SpineTransient([(arc, [POINT])], 2)
    rise, fall = transient.slots()
    end = transient.end + edges.TAIL
    at, back = rise.at, fall.at
    columns = {
        "v(s_0)": [(0, 0), (at - 0.05e-9, 0), (at + 0.05e-9, VDD), (back - 0.05e-9, VDD), (back + 0.05e-9, 0)],
        "i(vs_0)": [(0, 0), (at - 0.05e-9, 0), (at - 0.05e-9, -180e-6), (at + 0.05e-9, -180e-6), (at + 0.05e-9, 0),
                    (back - 0.05e-9, 0), (back - 0.05e-9, 180e-6), (back + 0.05e-9, 180e-6), (back + 0.05e-9, 0)],
        "i(vvdd)": [(0, -1e-9), (at + 0.1e-9, -1e-9), (at + 0.1e-9, -200e-6 - 1e-9), (at + 0.3e-9, -200e-6 - 1e-9), (at + 0.3e-9, -1e-9),
                    (back + 0.2e-9, -1e-9), (back + 0.2e-9, -50e-6 - 1e-9), (back + 0.4e-9, -50e-6 - 1e-9), (back + 0.4e-9, -1e-9)],
    }
    for bit in range(2):
        columns[f"v(x_{bit})"] = [(0, 0), (at + 0.05e-9, 0), (at + 0.15e-9, VDD), (back + 0.15e-9, VDD), (back + 0.25e-9, 0)]
        columns[f"v(xdut.xbit_{bit}_outr)"] = [(0, VDD), (at + 0.3e-9, VDD), (at + 0.4e-9, 0), (back + 0.5e-9, 0), (back + 0.6e-9, VDD)]
        columns[f"v(xdut.xbit_{bit}_outf)"] = columns[f"v(xdut.xbit_{bit}_outr)"]
    names = edges.probes(arc, 2)
    assert sorted(names) == sorted(columns)
    return write(tmp_path / "edges0.txt", {name: columns[name] for name in names}, end), transient, arc


def test_spine_slot_shares_its_energy_between_the_bits(tmp_path):
    path, transient, arc = spine_waves(tmp_path)
    found = edges.measure(path, transient, arc, VDD, "case")
    assert [entry.bit for entry, _ in found] == [0, 1]
    for _, (rise, fall) in found:
        assert rise.delay == pytest.approx(100e-12, abs=1e-15)
        assert fall.delay == pytest.approx(200e-12, abs=1e-15)

        # 200 uA for 200 ps at 1.8 V is 72 fJ for two bits, less each 10 fF load at 1.8 V squared
        assert rise.energy == pytest.approx((72e-15 - 2 * 32.4e-15) / 2, rel=1e-3)
        assert fall.energy == pytest.approx(18e-15 / 2, rel=1e-3)

        # 180 uA for 100 ps on the one S pin is 18 fC, over 1.8 V
        assert rise.capacitance == pytest.approx(10e-15, rel=1e-3)
        assert fall.capacitance == pytest.approx(10e-15, rel=1e-3)


def test_probes_of_a_spine_read_it_once():
    names = edges.probes(mux_arc("S", "positive_unate", A0=0, A1=1), 2)
    assert names[:2] == ["v(s_0)", "i(vs_0)"]
    assert "v(a0_0)" not in names and names.count("v(s_0)") == 1


def test_deck_drives_every_input_of_the_mux(tmp_path):
    dut = read_dut(CASES / "characterize" / "library" / "ms_psmux2_1_s4.spice", "ms_psmux2_1_s4")
    corner = config.Corner("tt", "tt", 1.8, 25)
    arcs = [mux_arc("S", "positive_unate", A0=0, A1=1), mux_arc("S", "negative_unate", A0=1, A1=0)]
    transient = edges.spine_plan(config.read_settings(), 4, arcs)[0]
    text = edges.deck(dut, corner, arcs[0], [transient], "probe", tmp_path, header="* models").text
    assert sorted(re.findall(r"(?m)^v(\w+) \1 0 0$", text)) == sorted(["vss"] + [f"a{data}_{bit}" for data in (0, 1) for bit in range(4)] + ["s_0"])
    assert len(re.findall(r"(?m)^alter @vs_0\[pwl\]", text)) == 1

    # A1 of each bit starts high and falls once, in the swap between the two side states
    values = [float(word) for word in re.search(r"(?m)^alter @va1_3\[pwl\] = \[ (.*) \]$", text)[1].split()]
    assert values[1::2] == [1.8, 1.8, pytest.approx(0, abs=1e-9), 0]


def test_deck_refuses_a_port_that_nothing_drives(tmp_path):
    dut = read_dut(CASES / "characterize" / "library" / "ms_psmux2_1_s4.spice", "ms_psmux2_1_s4")
    corner = config.Corner("tt", "tt", 1.8, 25)
    transient = edges.Transient([POINT] * 4)
    with pytest.raises(MatchsliceError, match="port A1\\[0\\] is neither the arc's nor held"):
        edges.deck(dut, corner, edges.Arc("A0", "X", held=(("S", 0),), spines=SPINES), [transient], "probe", tmp_path, header="* models")


def tables(delays, offset=0.0):
    """One side state's tables, each entry [rise, fall], with slew and energy marked by the delay."""
    grid = [[[value + offset for value in pair] for pair in row] for row in delays]
    return {"delay": grid, "slew": [[[value / 2 for value in pair] for pair in row] for row in grid],
            "energy": [[[value / 4 for value in pair] for pair in row] for row in grid]}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_at_each_point_and_edge_in_either_order(order):
    # the first state is slower on rise at (0, 0) and on fall at (0, 1); the second elsewhere
    first = tables([[[30, 10], [10, 40]]])
    second = tables([[[20, 15], [25, 35]]])
    merged, chosen = slowest([first, second][::order])
    assert merged["delay"] == [[[30, 15], [25, 40]]]
    assert merged["slew"] == [[[15, 7.5], [12.5, 20]]]
    assert merged["energy"] == [[[7.5, 3.75], [6.25, 10]]]
    indices = [[[0, 1], [1, 0]]]
    assert chosen == (indices if order == 1 else [[[1 - k for k in pair] for pair in row] for row in indices])
