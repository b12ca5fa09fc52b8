from pathlib import Path

import pytest

from conftest import load_sizing_bench

CASES = Path(__file__).parent / "cases" / "sizing"
VDD = 1.8
NS = 1e-9
PS = 1e-12


run = load_sizing_bench()


def grid(end, step=PS):
    return [index * step for index in range(round(end / step) + 1)]


def wave(time, high, switches, edge=20 * PS):
    """A net starting high or low that toggles with its 50% point at each time in SWITCHES."""
    values = []
    for t in time:
        level = 1.0 if high else 0.0
        for at in sorted(switches):
            if t >= at + edge / 2:
                level = 1.0 - level
            elif t > at - edge / 2:
                fraction = (t - at + edge / 2) / edge
                level = level + (1.0 - 2 * level) * fraction
                break
            else:
                break
        values.append(level * VDD)
    return values


def piecewise(time, points):
    values = []
    for t in time:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        else:
            values.append(points[-1][1])
    return values


def reset_cycles(prefix, cycles, end=7 * NS):
    """Nets of one buffer through a rise and a fall per cycle (start, res rise margin, res fall margin)."""
    time = grid(end)
    switches = {net: [] for net in ("intr", "intf", "res", "outr", "outf")}
    for start, rise_margin, fall_margin in cycles:
        switches["intr"] += [start + 0.10 * NS, start + 0.30 * NS]
        switches["res"] += [start + 0.40 * NS, start + 1.90 * NS]
        switches["outr"] += [start + 0.45 * NS, start + 1.92 * NS + fall_margin]
        switches["outf"] += [start + 0.45 * NS + rise_margin, start + 1.92 * NS]
        switches["intf"] += [start + 1.60 * NS, start + 1.80 * NS]
    starts_high = {"intr": True, "intf": False, "res": False, "outr": True, "outf": True}
    data = {"time": time}
    for net, at in switches.items():
        data[f"v({prefix}.{net})"] = wave(time, starts_high[net], at)
    return data


# crossings, first, must_cross

def test_crossings_interpolate_both_directions():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 2.0, 2.0, 0.0]
    assert run.crossings(time, values, 1.0, True) == [pytest.approx(1.5)]
    assert run.crossings(time, values, 1.0, False) == [pytest.approx(3.5)]
    assert run.crossings(time, values, 0.5, True) == [pytest.approx(1.25)]


def test_crossings_keep_to_their_window():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [0.0, 2.0, 0.0, 2.0, 0.0, 2.0, 0.0]
    assert run.crossings(time, values, 1.0, True) == pytest.approx([0.5, 2.5, 4.5])
    assert run.crossings(time, values, 1.0, True, start=1.5) == pytest.approx([2.5, 4.5])
    assert run.crossings(time, values, 1.0, True, end=3.5) == pytest.approx([0.5, 2.5])
    assert run.first(time, values, 1.0, False, 2.5) == pytest.approx(3.5)


@pytest.mark.parametrize("start, found", [(0.45, [0.5]), (0.55, [])])
def test_crossing_just_before_the_window_start_is_not_found(start, found):
    time = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 2.0]
    assert run.crossings(time, values, 1.0, True, start=start) == pytest.approx(found)
    if not found:
        with pytest.raises(run.BenchError, match="never crosses"):
            run.must_cross(time, values, 1.0, True, start, "x")


@pytest.mark.parametrize("end, found", [(0.55, [0.5]), (0.45, [])])
def test_crossing_just_after_the_window_end_is_not_found(end, found):
    time = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 2.0]
    assert run.crossings(time, values, 1.0, True, end=end) == pytest.approx(found)


def test_crossing_at_a_sample_counts_once():
    time = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 2.0]
    assert run.crossings(time, values, 1.0, True) == [1.0]
    assert run.crossings(time, values, 1.0, False) == []


def test_waveform_that_never_crosses_fails():
    time = grid(1 * NS, 10 * PS)
    stuck = [0.8] * len(time)
    assert run.crossings(time, stuck, VDD / 2, True) == []
    assert run.first(time, stuck, VDD / 2, True) is None
    with pytest.raises(run.BenchError, match=r"xdelay\.outr never crosses 0\.90 V after 0\.250 ns"):
        run.must_cross(time, stuck, VDD / 2, False, 0.25 * NS, "xdelay.outr")


def test_must_cross_ignores_edges_before_its_start():
    time = grid(3 * NS, 10 * PS)
    values = wave(time, False, [1 * NS, 2 * NS])
    assert run.must_cross(time, values, VDD / 2, True, 0, "x") == pytest.approx(1 * NS, abs=1e-15)
    with pytest.raises(run.BenchError, match="never crosses"):
        run.must_cross(time, values, VDD / 2, True, 1.5 * NS, "x")


# charge and input capacitance

def test_charge_is_trapezoidal_and_unsigned():
    time = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, -2.0, -2.0, 0.0]
    assert run.charge(time, current, 0.0, 3.0) == pytest.approx(4.0)
    assert run.charge(time, [-value for value in current], 0.0, 3.0) == pytest.approx(4.0)


def test_charge_counts_only_steps_inside_the_window():
    time = [0.0, 1.0, 2.0, 3.0]
    current = [1.0, 1.0, 1.0, 1.0]
    assert run.charge(time, current, 0.5, 3.0) == pytest.approx(2.0)
    assert run.charge(time, current, 0.5, 2.5) == pytest.approx(1.0)


def triangle(time, start, width, peak):
    return piecewise(time, [(0, 0), (start, 0), (start + width / 2, peak), (start + width, 0), (time[-1], 0)])


def test_input_capacitance_is_charge_over_supply_in_its_windows():
    time = grid(7 * NS)

    # a stray pulse at 0.5 ns lies outside both windows
    delay = [sum(parts) for parts in zip(
        triangle(time, 0.5 * NS, 0.2 * NS, -1e-3),
        triangle(time, 1.0 * NS, 0.2 * NS, -3.5e-15 * VDD / 0.1e-9),
        triangle(time, 4.0 * NS, 0.2 * NS, 3.4e-15 * VDD / 0.1e-9),
    )]
    buffer = [sum(parts) for parts in zip(
        triangle(time, 1.0 * NS, 0.2 * NS, -1.3e-15 * VDD / 0.1e-9),
        triangle(time, 4.0 * NS, 0.2 * NS, 1.2e-15 * VDD / 0.1e-9),
    )]
    found = run.input_capacitance(VDD, {"time": time, "i(va_delay)": delay, "i(va_buffer)": buffer})
    assert found["ms_psbuf_2"] == pytest.approx((3.5e-15, 3.4e-15, 3.45e-15), rel=1e-6, abs=0)
    assert found["buf_2"] == pytest.approx((1.3e-15, 1.2e-15, 1.25e-15), rel=1e-6, abs=0)


# ordering and restore margins

@pytest.mark.parametrize("margin", [0.5 * PS, -0.5 * PS])
def test_ordering_margin_keeps_its_sign_near_zero(margin):
    data = reset_cycles("xdelay", [(1 * NS, margin, margin)])
    margins = run.ordering(data["time"], data, "xdelay", VDD)
    assert margins["res rise"] == [pytest.approx(margin, abs=1e-15)]
    assert margins["res fall"] == [pytest.approx(margin, abs=1e-15)]
    assert margins["intr restored"] == [pytest.approx(150 * PS + margin, abs=1e-15)]
    assert margins["intf restored"] == [pytest.approx(120 * PS + margin, abs=1e-15)]


@pytest.mark.parametrize("restore", [0.5 * PS, -0.5 * PS])
def test_restore_margin_keeps_its_sign_near_zero(restore):
    data = reset_cycles("xdelay", [(1 * NS, 40 * PS, 40 * PS)])
    time = data["time"]

    # move the restoring edge of intr to just before or just after outf falls
    outf_fall = 1 * NS + 0.45 * NS + 40 * PS
    data["v(xdelay.intr)"] = wave(time, True, [1.10 * NS, outf_fall - restore])
    margins = run.ordering(time, data, "xdelay", VDD)
    assert margins["intr restored"] == [pytest.approx(restore, abs=1e-15)]


def test_ordering_takes_every_event_in_order():
    data = reset_cycles("xdelay", [(1 * NS, 50 * PS, 30 * PS), (4 * NS, 20 * PS, 60 * PS)])
    margins = run.ordering(data["time"], data, "xdelay", VDD)
    assert margins["res rise"] == pytest.approx([50 * PS, 20 * PS], abs=1e-15)
    assert margins["res fall"] == pytest.approx([30 * PS, 60 * PS], abs=1e-15)


def test_ordering_fails_when_an_enable_never_moves():
    data = reset_cycles("xdelay", [(1 * NS, 50 * PS, 30 * PS)])
    data["v(xdelay.outf)"] = [VDD] * len(data["time"])
    with pytest.raises(run.BenchError, match=r"xdelay\.outf never crosses"):
        run.ordering(data["time"], data, "xdelay", VDD)


@pytest.mark.parametrize("function_margins, edge_margins", [
    ([(1 * NS, 50 * PS, 30 * PS), (4 * NS, 20 * PS, 60 * PS)], [(1 * NS, 35 * PS, 45 * PS)]),
    ([(1 * NS, 35 * PS, 45 * PS)], [(1 * NS, 60 * PS, 30 * PS), (4 * NS, 20 * PS, 50 * PS)]),
])
def test_least_margins_are_the_least_over_both_runs(function_margins, edge_margins):
    function = reset_cycles("xfunction", function_margins)
    edges = reset_cycles("xdelay", edge_margins)
    least = run.least_margins(VDD, function, edges)
    assert least["res rise"] == pytest.approx(20 * PS, abs=1e-15)
    assert least["res fall"] == pytest.approx(30 * PS, abs=1e-15)
    assert least["intr restored"] == pytest.approx(170 * PS, abs=1e-15)
    assert least["intf restored"] == pytest.approx(150 * PS, abs=1e-15)


def test_least_margins_need_an_event():
    function = reset_cycles("xfunction", [])
    edges = reset_cycles("xdelay", [])
    with pytest.raises(run.BenchError, match="no event found for the ordering margin res rise, res fall"):
        run.least_margins(VDD, function, edges)


# delays, reset path and glitches

def delay_edges():
    time = grid(7 * NS)
    return {
        "time": time,
        "v(a_delay)": wave(time, False, [1.025 * NS, 4.025 * NS]),
        "v(x_delay)": wave(time, False, [1.143 * NS, 4.140 * NS]),
        "v(a_buffer)": wave(time, False, [1.025 * NS, 4.025 * NS]),
        "v(x_buffer)": wave(time, False, [1.123 * NS, 4.142 * NS]),
        "v(xdelay.res)": wave(time, False, [1.243 * NS, 4.225 * NS]),
        "v(xdelay.outr)": wave(time, True, [1.295 * NS, 4.343 * NS]),
        "v(xdelay.outf)": wave(time, True, [1.366 * NS, 4.273 * NS]),
    }


def test_delays_run_from_a_to_x_on_each_edge():
    found = run.delays(VDD, delay_edges())
    assert found["ms_psbuf_2"] == pytest.approx((118 * PS, 115 * PS), abs=1e-15)
    assert found["buf_2"] == pytest.approx((98 * PS, 117 * PS), abs=1e-15)


def test_reset_delays_run_from_x():
    found = run.reset_delays(VDD, delay_edges())
    expected = {
        "X rise to res rise": 100, "X rise to outr fall": 152, "X rise to outf fall": 223,
        "X fall to res fall": 85, "X fall to outf rise": 133, "X fall to outr rise": 203,
    }
    assert found == {key: pytest.approx(value * PS, abs=1e-15) for key, value in expected.items()}


def test_delay_fails_when_x_never_moves():
    edges = delay_edges()
    edges["v(x_delay)"] = [0.0] * len(edges["time"])
    with pytest.raises(run.BenchError, match=r"v\(x_delay\) never crosses"):
        run.delays(VDD, edges)


def test_glitch_width_between_crossings_and_zero_when_filtered():
    time = grid(3 * NS)
    edges = {
        "time": time,
        "v(x_high200)": wave(time, False, [2.100 * NS, 2.329 * NS]),
        "v(x_low200)": [VDD] * len(time),
        "v(x_high400)": wave(time, False, [2.100 * NS]),
        "v(x_low400)": wave(time, True, [2.110 * NS, 2.506 * NS]),
    }
    found = run.glitch_widths(VDD, edges, [200, 400])
    assert found[("high", 200)] == pytest.approx(229 * PS, abs=1e-15)
    assert found[("low", 200)] == 0.0
    assert found[("high", 400)] == 0.0
    assert found[("low", 400)] == pytest.approx(396 * PS, abs=1e-15)


# function check

def function_data(bumps=()):
    time = grid(242 * NS, 10 * PS)
    a_points = [(0, 0), (2 * NS, 0), (2.02 * NS, VDD), (52 * NS, VDD), (52.02 * NS, 0), (102 * NS, 0),
                (122 * NS, VDD), (172 * NS, VDD), (192 * NS, 0), (242 * NS, 0)]
    switches = [at + 0.2 * NS for at in (2.01 * NS, 52.01 * NS, 112 * NS, 182 * NS)]
    data = {"time": time, "v(a_function)": piecewise(time, a_points), "v(x_function)": wave(time, False, switches)}
    for net, ideal in run.HELD[False].items():
        if net != "x":
            data[f"v(xfunction.{net})"] = wave(time, bool(ideal), [] if net in ("intr", "intf") else switches)
    for net, start, end, offset in bumps:
        name = "v(x_function)" if net == "x" else f"v(xfunction.{net})"
        values = data[name]
        for index, t in enumerate(time):
            if start <= t <= end:
                values[index] += offset if values[index] < VDD / 2 else -offset
    return data


def test_function_holds_on_clean_waveforms():
    problems, worst = run.check_function(VDD, function_data())
    assert problems == []
    assert max(worst.values()) < 1e-9


@pytest.mark.parametrize("offset, fails", [(0.02 * VDD - 0.5e-3, False), (0.02 * VDD + 0.5e-3, True)])
def test_function_rail_limit(offset, fails):
    problems, worst = run.check_function(VDD, function_data([("outf", 60 * NS, 61 * NS, offset)]))
    assert worst[(False, "outf")] == pytest.approx(offset)
    assert problems == (["outf off its rail by 36.5 mV in the fast A low hold"] if fails else [])


@pytest.mark.parametrize("fast, slow", [(10e-3, 20e-3), (20e-3, 10e-3)])
def test_function_worst_is_the_greater_over_both_holds(fast, slow):
    data = function_data([("x", 20 * NS, 21 * NS, fast), ("x", 150 * NS, 151 * NS, slow)])
    problems, worst = run.check_function(VDD, data)
    assert problems == []
    assert worst[(True, "x")] == pytest.approx(20e-3)


def test_function_fails_on_an_extra_edge_of_x():
    data = function_data([("x", 80 * NS, 81 * NS, VDD)])
    problems, _ = run.check_function(VDD, data)
    assert "X crosses half supply 3 times rising for 2 edges of A" in problems
    assert "X crosses half supply rising at 79.995 ns, away from any edge of A" in problems
    assert "X crosses half supply falling at 81.005 ns, away from any edge of A" in problems


# input files

def test_cdl_sizes_of_the_buffer():
    sizes = run.read_cdl()
    assert len(sizes) == 22
    assert sizes["pull_up"] == (2.66, 0.15, "sky130_fd_pr__pfet_01v8")
    assert sizes["fall_keeper"] == (0.42, 2.97, "sky130_fd_pr__nfet_01v8")


def test_cdl_with_an_unparsed_device_line_fails():
    with pytest.raises(run.BenchError, match=r"unparsed\.cdl:3: device Xpull_down has no w or no l"):
        run.read_cdl(CASES / "unparsed.cdl")


def test_cdl_without_devices_fails():
    with pytest.raises(run.BenchError, match=r"no_device\.cdl: no device found"):
        run.read_cdl(CASES / "no_device.cdl")


def test_idsat_deck_needs_every_device():
    sizes = run.read_cdl()
    del sizes["weak_down"]
    with pytest.raises(run.BenchError, match="no device 'weak_down' for idsat.sp"):
        run.idsat_deck(sizes)


def test_data_file_is_read_by_column():
    data = run.read_data(CASES / "good.data", ["v(a)", "v(x)"])
    assert data == {"time": [0.0, 1e-12, 2e-12], "v(a)": [0.0, 0.9, 1.8], "v(x)": [1.8, 0.9, 0.0]}


@pytest.mark.parametrize("case, says", [
    ("garbled.data", r"garbled\.data:3: garbled row"),
    ("short_row.data", r"short_row\.data:4: garbled row"),
    ("missing_column.data", r"missing_column\.data:1: expected 3 columns, found 2"),
    ("one_row.data", r"one_row\.data:2: 1 rows of data, too short"),
    ("empty.data", r"empty\.data:0: 0 rows of data, too short"),
])
def test_bad_data_file_fails_naming_file_and_line(case, says):
    with pytest.raises(run.BenchError, match=says):
        run.read_data(CASES / case, ["v(a)", "v(x)"])


# saturation currents

IDSAT_NAMES = ["pull_up", "weak_up", "pull_down", "weak_down", "rise_stack", "rise_keeper", "fall_stack", "fall_keeper"]


def idsat_output(scale, names=IDSAT_NAMES):
    lines = ["No. of Data Rows : 1"]
    lines += [f"i(v{name}) = {-1e-4 * (index + 1):e}" for index, name in enumerate(names)]
    lines.append(f"i(vscale) = {-scale:e}")
    return "\n".join(lines)


def test_idsat_reads_magnitudes():
    currents = run.read_idsat(idsat_output(185.4e-6))
    assert currents["scale"] == pytest.approx(185.4e-6)
    assert currents["weak_up"] == pytest.approx(2e-4)
    assert currents["fall_keeper"] == pytest.approx(8e-4)


@pytest.mark.parametrize("scale, passes", [
    (99.5e-6, False), (100.5e-6, True), (299.5e-6, True), (300.5e-6, False),
])
def test_idsat_scale_guard(scale, passes):
    if passes:
        assert run.read_idsat(idsat_output(scale))["scale"] == pytest.approx(scale)
    else:
        with pytest.raises(run.BenchError, match="sizes are not read as micrometres"):
            run.read_idsat(idsat_output(scale))


def test_idsat_missing_current_fails():
    with pytest.raises(run.BenchError, match="no current printed for weak_down, fall_keeper"):
        run.read_idsat(idsat_output(185.4e-6, [n for n in IDSAT_NAMES if n not in ("weak_down", "fall_keeper")]))
