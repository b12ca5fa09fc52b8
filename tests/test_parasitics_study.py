import pytest

from matchslice import MatchsliceError

from conftest import load_script

run = load_script("parasitics")
PS = 1e-12


def results(c_rise=100, rc_rise=110, c_fall=200, rc_fall=220):
    def bits(rise, fall):
        return {bit: (rise * PS, fall * PS) for bit in range(4)}
    return {("tt", "c"): (bits(c_rise, c_fall), 3.0), ("tt", "rc"): (bits(rc_rise, rc_fall), 9.0)}


def test_ratio_is_rc_over_c_for_each_edge():
    assert run.table(results())[-1] == "tt      rc / c      rise 1.100, fall 1.100"
    assert run.table(results(rc_rise=90, rc_fall=240))[-1] == "tt      rc / c      rise 0.900, fall 1.200"


def test_delays_follow_the_output_edge():
    from matchslice.characterize.edges import Arc, Edge

    def edge(delay):
        return Edge(delay, 0, 0, 0)

    found = {0: (edge(1.0), edge(2.0))}
    assert run.delays(found, Arc("A", "X")) == {0: (1.0, 2.0)}
    assert run.delays(found, Arc("A", "Y", "negative_unate")) == {0: (2.0, 1.0)}


def test_missing_extraction_fails():
    partial = results()
    del partial[("tt", "c")]
    with pytest.raises(MatchsliceError, match="no c result at tt"):
        run.table(partial)


def test_unknown_slice_fails():
    with pytest.raises(MatchsliceError, match="no \\[\\[cell\\]\\] ms_nothing_s4"):
        run.central_cell("ms_nothing_s4")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MatchsliceError, match="ms_psbuf_2_s4.gds is missing"):
        run.extract_c("ms_psbuf_2_s4", tmp_path / "c", build=tmp_path)
    assert not (tmp_path / "c").exists()
