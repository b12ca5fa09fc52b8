import pytest

from matchslice import MatchsliceError
from matchslice.characterize import config, edges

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
    from matchslice.cells import read_cell
    from conftest import CASES
    buffer = read_cell(CASES / "liberty" / "ms_probe" / "cell.toml")
    assert edges.arc_of(buffer, "X") == edges.Arc("A", "X", "positive_unate")
    inverter = read_cell(CASES / "kitcompare" / "ms_inv_1" / "cell.toml")
    assert edges.arc_of(inverter, inverter.outputs[0]).sense == "negative_unate"


def test_an_output_of_two_inputs_is_refused():
    from matchslice.cells import read_cell
    from conftest import CASES
    with pytest.raises(MatchsliceError, match="reads 2 inputs"):
        edges.arc_of(read_cell(CASES / "characterize" / "two_inputs" / "cell.toml"), "X")
