import json

import pytest

from conftest import CASES, load_script
from matchslice import MatchsliceError

STUDY = load_script("columns")
FIGURES = {figure: 1e-12 if unit == "ps" else 1e-15 for figure, unit in STUDY.FIGURES}


def test_wiring_sums_every_capacitor():
    assert STUDY.wiring_fF(CASES / "columns" / "three_caps.spice") == pytest.approx(3.5)


@pytest.mark.parametrize("case, message", [("garbled_cap.spice", ":4: cannot read the capacitor"),
                                           ("no_caps.spice", "no capacitor")])
def test_wiring_refuses_a_garbled_or_empty_netlist(case, message):
    with pytest.raises(MatchsliceError, match=message):
        STUDY.wiring_fF(CASES / "columns" / case)


def _report(tmp_path, figures):
    path = tmp_path / "build" / "signoff" / "central"
    path.mkdir(parents=True)
    (path / "report.json").write_text(json.dumps({"figures": figures}))
    return tmp_path


def test_signoff_figures_read_area_and_wiring(tmp_path):
    folder = _report(tmp_path, {"ms_psbuf_2_s4.area_um2": 307.8, "ms_psbuf_2_s4.wiring_fF": 74.6})
    assert STUDY.signoff_figures(folder) == {"area_um2": 307.8, "wiring_fF": 74.6}


@pytest.mark.parametrize("figures", [{}, {"ms_psbuf_2_s4.area_um2": 307.8},
                                     {"ms_psbuf_2_s4.area_um2": 0, "ms_psbuf_2_s4.wiring_fF": 74.6},
                                     {"ms_psbuf_2_s4.area_um2": "307.8", "ms_psbuf_2_s4.wiring_fF": 74.6}])
def test_signoff_figures_refuse_a_missing_or_bad_figure(tmp_path, figures):
    with pytest.raises(MatchsliceError, match="not a positive figure"):
        STUDY.signoff_figures(_report(tmp_path, figures))


def test_signoff_figures_refuse_a_missing_report(tmp_path):
    with pytest.raises(MatchsliceError, match="report.json: no figures"):
        STUDY.signoff_figures(tmp_path)


def _measured(before, after, kit):
    return {label: {figure: scale * value for figure, scale in FIGURES.items()}
            for label, value in (("before", before), ("after", after), ("kit", kit))}


@pytest.mark.parametrize("before, after", [(2.0, 1.5), (1.5, 2.0)])
def test_lines_give_each_slice_over_buf_2(before, after):
    found = STUDY.lines("tt", _measured(before, after, 0.5), {"before": 80, "after": 60, "kit": 5},
                       {"before": 20, "after": 15, "kit": 2.5})
    delay = next(line for line in found if "delay_rise_10" in line).split()
    assert [float(value) for value in delay[-5:]] == [before, after, 0.5, before / 0.5, after / 0.5]
    area = next(line for line in found if "area_per_bit" in line).split()
    assert [float(value) for value in area[-2:]] == [16.0, 12.0]


def test_lines_refuse_a_missing_netlist_or_a_zero():
    measured = _measured(2.0, 1.5, 0.5)
    areas, wiring = {"before": 80, "after": 60, "kit": 5}, {"before": 20, "after": 15, "kit": 2.5}
    with pytest.raises(MatchsliceError, match="no figures of the kit netlist"):
        STUDY.lines("tt", {k: v for k, v in measured.items() if k != "kit"}, areas, wiring)
    measured["after"]["input_cap"] = 0.0
    with pytest.raises(MatchsliceError, match="input_cap is 0.0"):
        STUDY.lines("tt", measured, areas, wiring)


@pytest.mark.built
def test_capacitor_sum_matches_signoffs_wiring_figure():
    # the study's wiring of buf_2 is this sum, so it is held to signoff's figure for the slice
    figures = STUDY.signoff_figures(STUDY.ROOT)
    netlist = STUDY.BUILD / "extracted" / f"{STUDY.SLICE}.spice"
    assert STUDY.wiring_fF(netlist) == pytest.approx(figures["wiring_fF"], rel=1e-3)
