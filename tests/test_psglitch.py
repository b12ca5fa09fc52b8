import pytest

from matchslice import ROOT, MatchsliceError, liberty
from matchslice.characterize import config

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


@pytest.mark.parametrize("record", [{}, {"glitch": {"high": {"slew_index": 9, "load_index": 0, "reference": 1, "reset": 1}}},
                                    {"glitch": {"high": {"slew_index": 0}}}])
def test_an_unusable_record_fails(record):
    with pytest.raises(MatchsliceError, match="glitch.high"):
        bench.conditions(record, "high", config.read_settings())


def test_the_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MatchsliceError, match="SIGNOFF_NETLIST is not set"):
        bench.main()
