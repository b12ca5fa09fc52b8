import pytest

from matchslice import magic, retarget, rules
from matchslice.magic import Layout

TEMPLATE = retarget.template()
N_TOP = TEMPLATE.n_band[1]
P_BOTTOM = TEMPLATE.p_band[0]


def _count(tmp_path, layout, rule):
    magic.write([layout], tmp_path)
    _, reasons = magic.drc(tmp_path, layout.name)
    return sum(int(line.split()[0]) for line in reasons if f"({rule})" in line)


def _gate(layout, x, row, width=0.42, length=0.15, hvt=False):
    if row == "n":
        low, high, layer = N_TOP - width, N_TOP, "ndiff"
    else:
        low, high, layer = P_BOTTOM, P_BOTTOM + width, "pdiff"
    layout.paint(layer, x - 0.4, low, x + 0.4, high)
    layout.paint("poly", x - length / 2, low - 0.13, x + length / 2, high + 0.13)
    if hvt:
        layout.paint("pfethvt", x - length / 2, low, x + length / 2, high)
    return low, high


def _pad(layout, x, licon_low):
    licon_high = licon_low + rules.LICON_WIDTH.value_um
    layout.paint("poly", x - 0.165, licon_low - 0.05, x + 0.165, licon_high + 0.05)
    layout.paint("locali", x - 0.165, licon_low, x + 0.165, licon_high)
    layout.paint("pc", x - 0.085, licon_low, x + 0.085, licon_high)


def _split_column(name, lower, upper):
    layout = Layout(name)
    layout.paint("nwell", -1, TEMPLATE.nwell_edge, 1, 4.08)
    n_low, _ = _gate(layout, 0, "n")
    _, p_high = _gate(layout, 0, "p")
    layout.rects = [r for r in layout.rects if r.layer != "poly"]
    layout.paint("poly", -0.075, n_low - 0.13, 0.075, lower + 0.17 + 0.05)
    layout.paint("poly", -0.075, upper - 0.05, 0.075, p_high + 0.13)
    _pad(layout, 0, lower)
    _pad(layout, 0, upper)
    return layout


def test_two_poly_contacts_fit_the_window(tmp_path):
    low, high = TEMPLATE.window
    layout = _split_column("window_fit", low, high - 0.17)
    assert _count(tmp_path, layout, "poly.2") == 0
    assert _count(tmp_path, layout, "licon.14") == 0
    assert _count(tmp_path, layout, "licon.9 + psdm.5a") == 0


def test_poly_contacts_at_the_poly_spacing_pass(tmp_path):
    low, high = TEMPLATE.window
    slack = TEMPLATE.window[1] - TEMPLATE.window[0] - 0.65
    layout = _split_column("window_tight", low, round(high - 0.17 - slack, 3))
    assert _count(tmp_path, layout, "poly.2") == 0


def test_poly_contacts_past_the_poly_spacing_fail(tmp_path):
    low, high = TEMPLATE.window
    slack = TEMPLATE.window[1] - TEMPLATE.window[0] - 0.65
    layout = _split_column("window_short", low, round(high - 0.17 - slack - 0.005, 3))
    assert _count(tmp_path, layout, "poly.2") > 0


def test_lower_contact_below_the_window_fails(tmp_path):
    low, high = TEMPLATE.window
    layout = _split_column("window_low", low - 0.01, high - 0.17)
    assert _count(tmp_path, layout, "licon.14") > 0


def test_upper_contact_above_the_window_fails(tmp_path):
    low, high = TEMPLATE.window
    layout = _split_column("window_high", low, high - 0.17 + 0.01)
    assert _count(tmp_path, layout, "licon.9 + psdm.5a") > 0


def _gate_beside_strap(name, offset):
    layout = Layout(name)
    low, _ = TEMPLATE.window
    layout.paint("poly", -0.075, low - 0.3, 0.075, low + 0.4)

    # the narrowest contacted gate: li1 overlaps the licon by 0.08 um above and below
    layout.paint("poly", -0.165, low - 0.05, 0.165, low + 0.22)
    layout.paint("locali", -0.085, low - 0.08, 0.085, low + 0.25)
    layout.paint("pc", -0.085, low, 0.085, low + 0.17)

    # an li1 strap from the n band across the gap, as a contact column would carry
    layout.paint("locali", offset - 0.085, 0.9, offset + 0.085, 2.6)
    return layout


def test_strap_one_column_from_a_contacted_gate_passes(tmp_path):
    layout = _gate_beside_strap("strap_column", TEMPLATE.column_pitch)
    assert _count(tmp_path, layout, "li.3") == 0


def test_strap_half_a_column_from_a_contacted_gate_fails(tmp_path):
    layout = _gate_beside_strap("strap_half", TEMPLATE.column_pitch / 2)
    assert _count(tmp_path, layout, "li.3") > 0


def _keeper_beside_pfet(name, pitch):
    layout = Layout(name)
    layout.paint("nwell", -1.5, TEMPLATE.nwell_edge, 2.5, 4.08)
    layout.paint("pdiff", -0.4, P_BOTTOM, pitch + 0.4, P_BOTTOM + 0.42)
    for x, hvt in ((0, True), (pitch, False)):
        layout.paint("poly", x - 0.075, P_BOTTOM - 0.13, x + 0.075, P_BOTTOM + 0.55)
        if hvt:
            layout.paint("pfethvt", x - 0.075, P_BOTTOM, x + 0.075, P_BOTTOM + 0.42)
    return layout


def test_hvt_keeper_two_columns_from_an_svt_pfet_passes(tmp_path):
    layout = _keeper_beside_pfet("keeper_far", 2 * TEMPLATE.column_pitch)
    assert _count(tmp_path, layout, "hvtp.4") == 0


def test_hvt_keeper_one_column_from_an_svt_pfet_fails(tmp_path):
    layout = _keeper_beside_pfet("keeper_near", TEMPLATE.column_pitch)
    assert _count(tmp_path, layout, "hvtp.4") > 0


def test_rule_values_match_magic_spacing():
    assert rules.LI_SPACING.value_um == 0.17
    assert rules.HVT_GATE_SPACING_SVT_GATE.value_um == 0.36
    assert 2 * TEMPLATE.column_pitch - 0.15 >= rules.HVT_GATE_SPACING_SVT_GATE.value_um
    assert TEMPLATE.column_pitch - 0.15 < rules.HVT_GATE_SPACING_SVT_GATE.value_um
