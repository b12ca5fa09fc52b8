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
