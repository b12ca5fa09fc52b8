import pytest

from matchslice import MatchsliceError
from matchslice.characterize.waves import Waves, read_wrdata

from conftest import CASES

WAVES = CASES / "waves"


def ramp_waves():
    # a 0 to 1.8 V ramp from 1 to 2 ns, and a current of 2 uA from 1 to 3 ns
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    return Waves(time, {"v(a)": [0, 0, 1.8, 1.8, 1.8], "i(v)": [0, 2e-6, 2e-6, 2e-6, 0]})


def test_crossing_is_interpolated():
    waves = ramp_waves()
    assert waves.first_crossing("v(a)", 0.9, True) == pytest.approx(1.5e-9)
    assert waves.crossings("v(a)", 0.9, False) == []


def test_crossing_outside_window_is_an_error():
    with pytest.raises(MatchsliceError, match="never crosses"):
        ramp_waves().first_crossing("v(a)", 0.9, True, start=1.6e-9)


def test_integral_matches_hand_sum():
    # trapezoids: half of 1 ns at the ends plus 2 ns flat, 2 uA
    assert ramp_waves().integral("i(v)", 0, 4e-9) == pytest.approx(2e-6 * 3e-9)
    assert ramp_waves().integral("i(v)", 1.5e-9, 2.5e-9) == pytest.approx(2e-6 * 1e-9)


def test_window_past_the_run_fails():
    with pytest.raises(MatchsliceError, match="outside the run"):
        ramp_waves().integral("i(v)", 0, 4.1e-9)
    with pytest.raises(MatchsliceError, match="outside the run"):
        ramp_waves().at("v(a)", -1e-12)


def test_missing_vector_fails():
    with pytest.raises(MatchsliceError, match="no vector v\\(b\\)"):
        ramp_waves()["v(b)"]


def test_time_must_rise():
    with pytest.raises(MatchsliceError, match="does not rise"):
        Waves([0, 2e-9, 1e-9], {"v(a)": [0, 1, 2]})


def test_read_good_file():
    waves = read_wrdata(WAVES / "good.txt", ["v(a_0)", "v(x_0)"])
    assert waves.end == pytest.approx(3e-9)
    assert waves.first_crossing("v(x_0)", 0.9, True) == pytest.approx(2e-9)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "garbled number"),
    ("short_row.txt", "2 fields where the header has 3"),
    ("no_header.txt", "no vector names"),
    ("empty.txt", "empty waveform"),
    ("one_row.txt", "too few"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(MatchsliceError, match=message):
        read_wrdata(WAVES / name, ["v(a_0)", "v(x_0)"])


def test_missing_column_fails():
    with pytest.raises(MatchsliceError, match="no column for v\\(y_0\\)"):
        read_wrdata(WAVES / "good.txt", ["v(a_0)", "v(y_0)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MatchsliceError, match="cannot read"):
        read_wrdata(tmp_path / "none.txt", ["v(a_0)"])
