import re

import pytest

from matchslice import MatchsliceError
from matchslice.characterize import glitch
from matchslice.characterize.edges import Arc, Point

PS = 1e-12
POINT = Point(0, 4, 0.02e-9, 80e-15)


def samples(*pairs):
    return [(width * PS, None if expansion is None else expansion * PS) for width, expansion in pairs]


def test_boundary_interpolates_between_last_pass_and_first_failure():
    # excess at 800 ps: 50 - 80 = -30; at 640 ps: 100 - 64 = +36; zero at 800 - 160 * 30 / 66
    width, index = glitch.boundary(0.0, samples((1000, 10), (800, 50), (640, 100), (500, 20)))
    assert width == pytest.approx((800 - 160 * 30 / 66) * PS)
    assert index == 2


def test_boundary_searches_down_and_stops_at_the_first_failure():
    # a width below the first failure that passes again does not move the boundary
    width, _ = glitch.boundary(0.0, samples((1000, 0), (500, 60), (300, 1)))
    assert width == pytest.approx((1000 - 500 * 100 / 110) * PS)


def test_a_lost_pulse_is_a_failure():
    # the lost pulse counts as zero wide: its excess is 400 - 40 = 360 ps
    width, index = glitch.boundary(0.0, samples((800, 10), (400, None)))
    assert index == 1
    assert width == pytest.approx((800 - 400 * 70 / 430) * PS)


def test_shrinking_counts_as_much_as_widening():
    assert glitch.excess(500 * PS, -60 * PS, 0.0) == pytest.approx(10 * PS)
    assert glitch.excess(500 * PS, 60 * PS, 0.0) == pytest.approx(10 * PS)


def test_excess_just_either_side_of_a_tenth():
    assert glitch.excess(500 * PS, 50.1 * PS, 0.0) > 0
    assert glitch.excess(500 * PS, 49.9 * PS, 0.0) < 0


def test_every_sample_passing_gives_no_boundary():
    assert glitch.boundary(0.0, samples((800, 10), (400, 30))) == (None, None)


def test_the_widest_failing_already_is_an_error():
    with pytest.raises(MatchsliceError, match="already fails"):
        glitch.boundary(0.0, samples((800, 90), (400, 10)))


def test_expansion_is_measured_against_the_reference_offset():
    offset = glitch.offset(2000 * PS, 2030 * PS)
    assert offset == pytest.approx(30 * PS)
    found = glitch.expansions((800 * PS, 400 * PS), (850 * PS, None), offset)
    assert found[0][1] == pytest.approx(20 * PS)
    assert found[1][1] is None


def test_inner_widths_leave_the_ends_out():
    assert [round(width / PS) for width in glitch.inner_widths(800 * PS, 640 * PS, 3)] == [760, 720, 680]


def search(high, *pairs):
    found = glitch.Search(Arc("A", "X"), POINT, high, 0.5e-9, 2e-9, offset=0.0)
    found.samples = samples(*pairs)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_widest_takes_the_largest_boundary_in_either_order(order):
    narrow = search(True, (1000, 0), (600, 80))
    wide = search(True, (1000, 0), (700, 90))
    other = search(False, (1000, 0), (900, 300))
    assert glitch.widest([narrow, wide, other][::order], True) is wide
    assert glitch.widest([narrow, wide, other][::order], False) is other


def test_widest_of_nothing_is_none():
    assert glitch.widest([search(True, (1000, 0), (500, 10))], True) is None


@pytest.mark.parametrize("order", [1, -1])
def test_contenders_keep_every_bracket_that_may_hold_the_widest(order):
    # brackets 600-800, 700-850 and 300-400: the last cannot reach 700
    first = search(True, (1000, 0), (800, 10), (600, 200))
    second = search(True, (1000, 0), (850, 10), (700, 200))
    third = search(True, (1000, 0), (400, 10), (300, 200))
    kept = glitch.contenders([first, second, third][::order], True)
    assert first in kept and second in kept and third not in kept


@pytest.mark.parametrize("widths, wanted", [([760e-12, 762e-12], 762e-12), ([762e-12, 760e-12], 762e-12)])
def test_limit_over_bits_is_the_widest(widths, wanted):
    assert glitch.over_bits(widths) == wanted


def test_a_bit_with_no_boundary_fails():
    with pytest.raises(MatchsliceError, match="bit 1"):
        glitch.over_bits([760e-12, None])
    with pytest.raises(MatchsliceError, match="no bit"):
        glitch.over_bits([])


def test_search_gathers_stages_widest_first():
    found = glitch.Search(Arc("A", "X"), POINT, True, 0.5e-9, 2e-9)
    with pytest.raises(MatchsliceError, match="reference"):
        found.add(glitch.Train(POINT, True, (600 * PS,), 0.5e-9), [650 * PS])
    found.add(glitch.Train(POINT, True, (800 * PS, 400 * PS), 0.5e-9, 2000 * PS), [2010 * PS, 820 * PS, None])
    found.add(glitch.Train(POINT, True, (600 * PS,), 0.5e-9), [640 * PS])
    assert [round(width / PS) for width, _ in found.samples] == [800, 600, 400]
    assert found.bracket == (pytest.approx(400 * PS), pytest.approx(600 * PS))


def test_train_times_leave_room_to_settle():
    train = glitch.Train(POINT, True, (600 * PS, 400 * PS), 0.5e-9, 2000 * PS)
    starts = train.starts()
    assert len(starts) == 3
    for start, width, following in zip(starts, train.pulses, starts[1:]):
        assert following - (start + width) == pytest.approx(train.gap)
    assert train.gap > POINT.ramp + 0.5e-9


def test_a_settled_train_starts_each_pulse_a_period_after_the_one_before():
    train = glitch.Train(POINT, True, (600 * PS, 400 * PS), 0.5e-9, 2000 * PS, period=12e-9, lag=0.83e-9)
    starts = train.starts()
    assert starts[0] == pytest.approx(glitch.Train(POINT, True, (600 * PS,), 0.5e-9).starts()[0] + 0.83e-9)
    assert [later - earlier for earlier, later in zip(starts, starts[1:])] == [pytest.approx(12e-9)] * 2
    assert train.end == pytest.approx(starts[-1] + 400 * PS + train.gap)


def test_a_pulse_and_its_gap_must_fit_the_period():
    gap = glitch.Train(POINT, True, (), 0.5e-9).gap
    glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS, period=2000 * PS + gap + 1 * PS)
    with pytest.raises(MatchsliceError, match=r"a 2000\.0 ps pulse and its [\d.]+ ns gap do not fit a period"):
        glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS, period=2000 * PS + gap - 1 * PS)
    with pytest.raises(MatchsliceError, match="before its lead"):
        glitch.Train(POINT, True, (600 * PS,), 0.5e-9, lag=-1 * PS)


def test_arrangements_set_the_period_and_stagger_bus_bits_only():
    train = glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS)
    assert [glitch.TRAINS.name, glitch.SETTLED.name] == [arrangement.name for arrangement in glitch.ARRANGEMENTS]
    assert train.arranged(glitch.TRAINS, 3) == train
    settled = train.arranged(glitch.SETTLED, 3)
    assert (settled.period, settled.lag, settled.widths) == (glitch.SETTLED_PERIOD, pytest.approx(3 * glitch.STAGGER), train.widths)
    assert train.arranged(glitch.SETTLED, 3, spine=True).lag == 0


@pytest.mark.parametrize("widths, wanted", [([723.0e-12, 724.8e-12, 721.0e-12], 1), ([721.0e-12, 724.8e-12, 723.0e-12], 1),
                                             ([724.8e-12, 723.0e-12], 0), ([723.0e-12, 723.0e-12], 0)])
def test_the_widest_confirmation_in_either_order(widths, wanted):
    assert glitch.over_confirmations(widths) == wanted


def test_nothing_confirmed_is_an_error():
    with pytest.raises(MatchsliceError, match="nothing was confirmed"):
        glitch.over_confirmations([])


def test_the_widest_and_every_heavy_boundary_within_the_margin_are_confirmed():
    def at(slew_index, load_index, high, *pairs):
        found = search(high, *pairs)
        found.point = Point(slew_index, load_index, (0.02e-9, 0.06e-9, 0.18e-9)[slew_index], (6e-15, 80e-15)[load_index])
        return found

    # boundaries 800 ps (light), 750, 680 and 600 ps (heavy), none (heavy), and 862.5 ps for the low pulses
    light_wide = at(0, 0, True, (1000, 0), (600, 160))
    heavy_slow = at(2, 1, True, (1000, 0), (600, 120))
    heavy_mid = at(1, 1, True, (1000, 0), (600, 85))
    heavy_fast = at(0, 1, True, (1000, 0), (500, 75))
    heavy_none = at(1, 1, True, (1000, 0), (500, 10))
    low = at(1, 1, False, (1000, 0), (900, 300))
    assert [round(item.found[0] / PS, 6) for item in (light_wide, heavy_slow, heavy_mid, heavy_fast)] == [800, 750, 680, 600]
    given = [heavy_slow, heavy_mid, heavy_fast, heavy_none, light_wide, low]
    for order in (1, -1):
        assert glitch.to_confirm(given[::order], True, 1, 0.151) == [light_wide, heavy_mid, heavy_slow]
        assert glitch.to_confirm(given[::order], True, 1, 0.149) == [light_wide, heavy_slow]
        assert glitch.to_confirm(given[::order], True, 1, 0.06) == [light_wide]
        assert glitch.to_confirm(given[::order], True, 1, 0.5) == [light_wide, heavy_fast, heavy_mid, heavy_slow]
        assert glitch.to_confirm(given[::order], False, 1, 0.02) == [low]
    assert glitch.to_confirm([heavy_none], True, 1, 0.02) == []


def _probe_deck(trains, tmp_path):
    from conftest import CASES
    from matchslice.characterize import config
    from matchslice.characterize.dut import read_dut

    dut = read_dut(CASES / "characterize" / "slice.spice", "ms_probe_s2")
    corner = config.Corner("tt", "tt", 1.8, 25)
    return glitch.deck(dut, corner, Arc("A", "X"), trains, "probe", tmp_path, header="* models")


def test_a_bit_past_the_last_train_holds_its_input_low(tmp_path):
    train = glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS)
    text = _probe_deck([train], tmp_path).text
    assert "va_1 a_1 0 pwl(0.000000e+00 0 " in text
    assert "cload_1 x_1 0 1.000000e-15" in text
    assert "wrdata pulses.txt v(x_0) v(x_1)" in text


def test_more_trains_than_bits_is_an_error(tmp_path):
    train = glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS)
    with pytest.raises(MatchsliceError, match="probe: 3 trains for the 2 bits of ms_probe_s2"):
        _probe_deck([train] * 3, tmp_path)


@pytest.mark.parametrize("failing, passing", [(460, 900), (600, 800)])
def test_confirm_widths_around_a_bracket(failing, passing):
    widths = glitch.confirm_widths(failing * PS, passing * PS)
    step = passing - failing
    assert [round(width / PS) for width in widths] == [passing + 3 * step, passing + step, passing, (passing + failing) // 2,
                                                      failing, failing - step]


@pytest.mark.parametrize("failing, passing", [(450, 900), (400, 900)])
def test_a_bracket_that_leaves_no_narrowest_pulse_is_refused(failing, passing):
    # a coarse ratio of 0.5 with no refinement leaves the last width at zero, and below 0.5 it goes negative
    with pytest.raises(MatchsliceError, match="narrowest confirming pulse at -?\\d+\\.\\d ps"):
        glitch.confirm_widths(failing * PS, passing * PS)


MUX_ARCS = {
    "A0": Arc("A0", "X", "positive_unate", (("S", 0), ("A1", 0)), ("outr", "outf"), ("S",)),
    "A1": Arc("A1", "X", "positive_unate", (("S", 1), ("A0", 0)), ("outr", "outf"), ("S",)),
    "S01": Arc("S", "X", "positive_unate", (("A0", 0), ("A1", 1)), ("outr", "outf"), ("S",)),
    "S10": Arc("S", "X", "negative_unate", (("A0", 1), ("A1", 0)), ("outr", "outf"), ("S",)),
}


def _mux_deck(arcs, trains, tmp_path, loads=None):
    from conftest import CASES
    from matchslice.characterize import config
    from matchslice.characterize.dut import read_dut

    dut = read_dut(CASES / "characterize" / "library" / "ms_psmux2_1_s4.spice", "ms_psmux2_1_s4")
    return glitch.deck(dut, config.Corner("tt", "tt", 1.8, 25), arcs, trains, "probe", tmp_path, header="* models", loads=loads)


def test_spine_deck_drives_one_train_and_holds_each_bit(tmp_path):
    train = glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS)
    text = _mux_deck([MUX_ARCS["S01"], MUX_ARCS["S10"], MUX_ARCS["S01"]], [train] * 3, tmp_path, loads=[2e-15, 6e-15, 80e-15]).text
    assert len(re.findall(r"(?m)^vs_0 s_0 0 pwl\(", text)) == 1
    assert "va0_0 a0_0 0 0\n" in text and "va1_0 a1_0 0 1.8\n" in text
    assert "va0_1 a0_1 0 1.8\n" in text and "va1_1 a1_1 0 0\n" in text

    # the bit past the last train holds its data inputs low, so that its output stays
    assert "va0_3 a0_3 0 0\n" in text and "va1_3 a1_3 0 0\n" in text
    assert re.findall(r"(?m)^cload_\d x_\d 0 (\S+)$", text) == ["2.000000e-15", "6.000000e-15", "8.000000e-14", "1.000000e-15"]


def test_spine_trains_that_differ_are_refused(tmp_path):
    trains = [glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS), glitch.Train(POINT, True, (500 * PS,), 0.5e-9, 2000 * PS)]
    with pytest.raises(MatchsliceError, match="the trains on the spine S differ between bits"):
        _mux_deck([MUX_ARCS["S01"], MUX_ARCS["S10"]], trains, tmp_path)


def test_a_staggered_spine_is_refused(tmp_path):
    train = glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS)
    trains = [train.arranged(glitch.SETTLED, bit) for bit in range(2)]
    with pytest.raises(MatchsliceError, match="the trains on the spine S differ between bits"):
        _mux_deck([MUX_ARCS["S01"], MUX_ARCS["S01"]], trains, tmp_path)
    _mux_deck([MUX_ARCS["S01"], MUX_ARCS["S01"]], [train.arranged(glitch.SETTLED, bit, spine=True) for bit in range(2)], tmp_path)


def test_data_deck_holds_the_spine_once(tmp_path):
    train = glitch.Train(POINT, False, (600 * PS,), 0.5e-9, 2000 * PS)
    text = _mux_deck(MUX_ARCS["A1"], [train] * 4, tmp_path).text
    assert re.findall(r"(?m)^vs_0 s_0 0 (\S+)$", text) == ["1.8"]
    assert len(re.findall(r"(?m)^va1_\d a1_\d 0 pwl\(", text)) == 4


def test_an_arc_that_names_no_spine_still_holds_a_single_pin_once(tmp_path):
    # as a bench writes its arc: the netlist's one pin S is a spine all the same
    train = glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS)
    text = _mux_deck(Arc("A0", "X", "positive_unate", (("S", 0), ("A1", 0))), [train] * 2, tmp_path).text
    assert re.findall(r"(?m)^vs_\d s_\d 0 (\S+)$", text) == ["0"]


def test_trains_that_hold_a_spine_at_both_levels_are_refused(tmp_path):
    train = glitch.Train(POINT, True, (600 * PS,), 0.5e-9, 2000 * PS)
    with pytest.raises(MatchsliceError, match="hold s_0 at both levels"):
        _mux_deck([MUX_ARCS["A0"], MUX_ARCS["A1"]], [train] * 2, tmp_path)


def test_output_widths_follow_each_bit_sense(tmp_path):
    # a high pulse on S is a high pulse on a bit with A0=0 A1=1 and a low one on a bit with A0=1 A1=0
    train = glitch.Train(Point(0, 0, 0.02e-9, 2e-15), True, (600 * PS,), 0.3e-9)
    start = train.starts()[0]
    end = train.end + 1e-9
    rows = []
    for time in sorted({0.0, start + 0.1e-9, start + 0.11e-9, start + 0.7e-9, start + 0.71e-9, end}):
        rising = 1.8 if start + 0.11e-9 <= time <= start + 0.7e-9 else 0.0
        rows.append(f"{time:.9e} {rising:.6e} {1.8 - rising:.6e}")
    (tmp_path / "pulses.txt").write_text("time v(x_0) v(x_1)\n" + "\n".join(rows) + "\n")
    found = glitch.output_widths(tmp_path / "pulses.txt", [train, train], [MUX_ARCS["S01"], MUX_ARCS["S10"]], 1.8, "case")
    assert [round(width / PS) for width in found[0]] == [600]
    assert [round(width / PS) for width in found[1]] == [600]
    with pytest.raises(MatchsliceError, match="does not come back"):
        glitch.output_widths(tmp_path / "pulses.txt", [train, train], [MUX_ARCS["S01"], MUX_ARCS["S01"]], 1.8, "case")


def lane(arc, high=True, point=POINT):
    return glitch.Search(arc, point, high, 0.5e-9, 2e-9), None, point.load


def test_lanes_of_two_arcs_never_share_a_deck():
    from matchslice.characterize.library import pack

    # five lanes of A0 and three of A1 on four bits: a deck of four, one of one, and one of three
    lanes = [lane(MUX_ARCS["A0"])] * 5 + [lane(MUX_ARCS["A1"])] * 3
    decks = pack(lanes, 4, ("S",))
    assert [len(deck) for deck in decks] == [4, 1, 3]
    assert [{search.arc for search, _, _ in deck} for deck in decks] == [{MUX_ARCS["A0"]}, {MUX_ARCS["A0"]}, {MUX_ARCS["A1"]}]


def test_side_states_of_one_spine_level_share_a_deck():
    from matchslice.characterize.library import pack

    other = Arc("A0", "X", "positive_unate", (("S", 0), ("A1", 1)), ("outr", "outf"), ("S",))
    decks = pack([lane(MUX_ARCS["A0"]), lane(other), lane(MUX_ARCS["A0"])], 4, ("S",))
    assert len(decks) == 1


def test_spine_chunks_share_a_slew_and_a_polarity():
    from matchslice.characterize.library import spine_chunks

    points = [Point(0, load, 0.02e-9, (load + 1) * 1e-15) for load in range(5)] + [Point(3, 4, 0.54e-9, 80e-15)]
    items = [(arc, point, high) for arc in ("S01", "S10") for point in points for high in (True, False)]
    chunks = spine_chunks(items, 4)
    assert all(len({(point.slew_index, high) for _, point, high in chunk}) == 1 for chunk in chunks)
    assert sorted(len(chunk) for chunk in chunks) == [2, 2, 2, 2, 4, 4, 4, 4]
    assert sorted((item for chunk in chunks for item in chunk), key=repr) == sorted(items, key=repr)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_over_side_states_in_either_order(order):
    first = glitch.Search(MUX_ARCS["S01"], POINT, True, 0.5e-9, 2e-9, offset=0.0, samples=samples((1000, 0), (600, 80)))
    second = glitch.Search(MUX_ARCS["S10"], POINT, True, 0.5e-9, 2e-9, offset=0.0, samples=samples((1000, 0), (700, 90)))
    assert glitch.widest([first, second][::order], True) is second
