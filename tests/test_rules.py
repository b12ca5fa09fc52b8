import re

import pytest

from matchslice import magic, pins, retarget, rules, spec
from matchslice.magic import Layout

TEMPLATE = retarget.template()
SLICE = spec.load()
GRID = SLICE.column_grid_um
N_TOP = TEMPLATE.n_band[1]
P_BOTTOM = TEMPLATE.p_band[0]


# a test cell has no taps, so these fire wherever it has diffusion
UNTAPPED = {"nwell.4", "LU.2", "LU.3"}


def _reasons(tmp_path, layout):
    magic.write([layout], tmp_path)
    _, reasons = magic.drc(tmp_path, layout.name)
    return reasons


def _count(tmp_path, layout, rule):
    return sum(int(line.split()[0]) for line in _reasons(tmp_path, layout) if f"({rule})" in line)


def _rule_names(tmp_path, layout):
    return {re.search(r"\(([^()]*)\)$", line).group(1) for line in _reasons(tmp_path, layout)}


def _breaches(tmp_path, layout):
    return _rule_names(tmp_path, layout) - UNTAPPED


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


def _split_column(name, lower, upper, xs=(0,)):
    layout = Layout(name)
    layout.paint("nwell", -1, TEMPLATE.nwell_edge, max(xs) + 1, 4.08)
    for x in xs:
        n_low, _ = _gate(layout, x, "n")
        _, p_high = _gate(layout, x, "p")
    layout.rects = [r for r in layout.rects if r.layer != "poly"]
    for x in xs:
        layout.paint("poly", x - 0.075, n_low - 0.13, x + 0.075, lower + 0.17 + 0.05)
        layout.paint("poly", x - 0.075, upper - 0.05, x + 0.075, p_high + 0.13)
        _pad(layout, x, lower)
        _pad(layout, x, upper)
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


def test_strap_at_its_spacing_from_a_contacted_gate_passes(tmp_path):
    layout = _gate_beside_strap("strap_column", SLICE.strap_beside_pad_spacing_um)
    assert _count(tmp_path, layout, "li.3") == 0


def test_strap_a_grid_step_nearer_a_contacted_gate_fails(tmp_path):
    layout = _gate_beside_strap("strap_half", round(SLICE.strap_beside_pad_spacing_um - GRID, 3))
    assert _count(tmp_path, layout, "li.3") > 0


def test_split_gates_at_their_pitch_pass(tmp_path):
    low, high = TEMPLATE.window
    layout = _split_column("split_far", low, high - 0.17, (0, SLICE.split_gate_pitch_um))
    assert _breaches(tmp_path, layout) == set()


def test_split_gates_a_grid_step_nearer_fail(tmp_path):
    low, high = TEMPLATE.window
    layout = _split_column("split_near", low, high - 0.17, (0, round(SLICE.split_gate_pitch_um - GRID, 3)))
    assert _count(tmp_path, layout, "poly.2") > 0


def _gate_beside_contact(name, spacing, beyond=0.42):
    """An nfet of 0.42 um at x 0 and its diffusion contact, with the diffusion
    beyond the contact beyond um wide, as the next finger would have it."""
    layout = Layout(name)
    low = N_TOP - 0.42
    wide = N_TOP - beyond
    layout.paint("ndiff", -0.4, low, spacing + 0.125, N_TOP)
    layout.paint("ndiff", spacing - 0.125, wide, spacing + 0.4, N_TOP)
    layout.paint("poly", -0.075, low - 0.13, 0.075, N_TOP + 0.13)
    layout.paint("locali", spacing - 0.085, min(low, wide) - 0.02, spacing + 0.085, N_TOP + 0.02)
    layout.paint("ndc", spacing - 0.085, min(low, wide) + 0.06, spacing + 0.085, N_TOP - 0.06)
    return layout


def test_contact_at_its_spacing_from_a_gate_passes(tmp_path):
    layout = _gate_beside_contact("contact_far", SLICE.gate_contact_spacing_um)
    assert _breaches(tmp_path, layout) == set()


def test_contact_past_its_spacing_from_a_gate_fails(tmp_path):
    # one grid step less is no spacing at all, so the case stands just past licon.11
    layout = _gate_beside_contact("contact_near", round(SLICE.gate_contact_spacing_um - 0.02, 3))
    assert _count(tmp_path, layout, "licon.11") > 0


def test_wider_diffusion_at_its_spacing_from_a_narrow_gate_passes(tmp_path):
    layout = _gate_beside_contact("step_far", SLICE.width_step_spacing_um, beyond=1.05)
    assert _breaches(tmp_path, layout) == set()


def test_wider_diffusion_a_grid_step_nearer_a_narrow_gate_fails(tmp_path):
    layout = _gate_beside_contact("step_near", round(SLICE.width_step_spacing_um - GRID, 3), beyond=1.05)
    assert _count(tmp_path, layout, "poly.4") > 0


def _series_gates(name, pitch):
    layout = Layout(name)
    low = N_TOP - 0.42
    layout.paint("ndiff", -0.4, low, pitch + 0.4, N_TOP)
    for x in (0, pitch):
        layout.paint("poly", x - 0.075, low - 0.13, x + 0.075, N_TOP + 0.13)
    return layout


def test_series_gates_at_their_pitch_pass(tmp_path):
    layout = _series_gates("series_far", SLICE.uncontacted_gate_pitch_um)
    assert _breaches(tmp_path, layout) == set()


def test_series_gates_a_grid_step_nearer_fail(tmp_path):
    layout = _series_gates("series_near", round(SLICE.uncontacted_gate_pitch_um - GRID, 3))
    assert _count(tmp_path, layout, "poly.2") > 0


def _break(name, pitch):
    layout = Layout(name)
    low = N_TOP - 0.42
    for x in (0, pitch):
        layout.paint("ndiff", x - 0.125, low, x + 0.125, N_TOP)
        layout.paint("locali", x - 0.085, low + 0.06 - 0.08, x + 0.085, N_TOP - 0.06 + 0.08)
        layout.paint("ndc", x - 0.085, low + 0.06, x + 0.085, N_TOP - 0.06)
    return layout


def test_contacts_across_a_break_at_their_pitch_pass(tmp_path):
    layout = _break("break_far", SLICE.diffusion_break_pitch_um)
    assert _breaches(tmp_path, layout) == set()


def test_contacts_across_a_break_a_grid_step_nearer_fail(tmp_path):
    layout = _break("break_near", round(SLICE.diffusion_break_pitch_um - GRID, 3))
    # magic names difftap.3 diff/tap.3
    assert _count(tmp_path, layout, "diff/tap.3") > 0


def _neighbour_mcons(name, tracks):
    layout = Layout(name)
    for x, y in ((0, LOWER_TRACK), (GRID, round(LOWER_TRACK + tracks * TEMPLATE.track_pitch, 3))):
        layout.paint("locali", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        _mcon(layout, x, y)
    return layout


def test_mcons_of_neighbouring_columns_at_their_track_spacing_pass(tmp_path):
    layout = _neighbour_mcons("mcon_far", SLICE.mcon_column_spacing_tracks)
    assert _count(tmp_path, layout, "mcon.2") == 0 and _count(tmp_path, layout, "met1.2") == 0


def test_mcons_of_neighbouring_columns_a_track_nearer_fail(tmp_path):
    layout = _neighbour_mcons("mcon_near", SLICE.mcon_column_spacing_tracks - 1)
    assert _count(tmp_path, layout, "mcon.2") > 0


# a drawn via1 is the 0.15 um cut grown by its 0.055 um enclosure
VIA1_CUT = rules.VIA1_WIDTH.value_um
VIA1_HALF = VIA1_CUT / 2 + rules.MET2_ENCLOSURE_VIA1.value_um
VIA1_PAD_HALF = VIA1_CUT / 2 + rules.MET1_ENCLOSURE_VIA1_ONE_SIDE.value_um
MCON_HALF = rules.MCON_WIDTH.value_um / 2
MCON_PAD_HALF = (
    MCON_HALF + rules.MET1_ENCLOSURE_MCON_ONE_SIDE.value_um,
    MCON_HALF + rules.MET1_ENCLOSURE_MCON.value_um,
)
STRAP_HALF = rules.LI_WIDTH.value_um / 2
LOWER_TRACK, UPPER_TRACK = TEMPLATE.jumper_tracks


def _mcon(layout, x, y):
    half_x, half_y = MCON_PAD_HALF
    layout.paint("metal1", x - half_x, y - half_y, x + half_x, y + half_y)
    layout.paint("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)


def _via1(layout, x, y):
    layout.paint("metal1", x - VIA1_PAD_HALF, y - VIA1_HALF, x + VIA1_PAD_HALF, y + VIA1_HALF)
    layout.paint("metal2", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)
    layout.paint("via1", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)


def _pin(layout, x, y):
    _via1(layout, x, y)
    low, high = TEMPLATE.pin_span(y)
    layout.paint("metal2", x - TEMPLATE.pin_width / 2, low, x + TEMPLATE.pin_width / 2, high)
    return low, high


# a drawn via2 is the 0.20 um cut grown by its 0.04 um enclosure; magic grows met3 0.025 um past it
VIA2_HALF = rules.VIA2_WIDTH.value_um / 2 + rules.MET2_ENCLOSURE_VIA2.value_um
MET3_PAD_HALF = rules.VIA2_WIDTH.value_um / 2 + rules.MET3_ENCLOSURE_VIA2.value_um


def _via2(layout, x, y):
    layout.paint("metal3", x - MET3_PAD_HALF, y - MET3_PAD_HALF, x + MET3_PAD_HALF, y + MET3_PAD_HALF)
    layout.paint("via2", x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF)


def _jumper(layout, x, low, high, overhang):
    _via1(layout, x, low)
    _via1(layout, x, high)
    end = VIA1_CUT / 2 + overhang
    layout.paint("metal2", x - VIA1_HALF, low - end, x + VIA1_HALF, high + end)


def _strap_below_upper_pad(name, gap):
    low, high = TEMPLATE.window
    upper = round(high - rules.LICON_WIDTH.value_um, 3)
    layout = _split_column(name, low, upper)
    layout.paint("locali", -STRAP_HALF, low, STRAP_HALF, round(upper - gap, 3))
    return layout


def _landing(name, track, strap, far_track):
    low, high = TEMPLATE.window
    layout = _split_column(name, low, round(high - rules.LICON_WIDTH.value_um, 3))
    layout.paint("locali", -STRAP_HALF, strap[0], STRAP_HALF, strap[1])
    _mcon(layout, 0, track)

    # the jumper's far via sits two tracks off, clear of the landing's met1 pad
    _jumper(layout, 0, *sorted((track, far_track)), TEMPLATE.jumper_overhang)
    return layout


def test_jumper_strap_at_the_li_spacing_from_the_upper_pad_passes(tmp_path):
    layout = _strap_below_upper_pad("strap_spaced", rules.LI_SPACING.value_um)
    assert _count(tmp_path, layout, "li.3") == 0


def test_jumper_strap_past_the_li_spacing_from_the_upper_pad_fails(tmp_path):
    layout = _strap_below_upper_pad("strap_crowded", rules.LI_SPACING.value_um - 0.005)
    assert _count(tmp_path, layout, "li.3") > 0


def test_jumper_landing_on_the_lower_pad_is_clean(tmp_path):
    low, _ = TEMPLATE.window
    far_track = round(LOWER_TRACK - 2 * TEMPLATE.track_pitch, 3)
    layout = _landing("landing_lower", LOWER_TRACK, (low, LOWER_TRACK + MCON_HALF), far_track)
    assert _rule_names(tmp_path, layout) <= UNTAPPED


def test_jumper_landing_on_the_upper_pad_is_clean(tmp_path):
    _, high = TEMPLATE.window
    far_track = round(UPPER_TRACK + 2 * TEMPLATE.track_pitch, 3)
    layout = _landing("landing_upper", UPPER_TRACK, (UPPER_TRACK - MCON_HALF, high), far_track)
    assert _rule_names(tmp_path, layout) <= UNTAPPED


# magic checks met2.5 from the drawn via1 and reports it as met2.5 - met2.4
def test_jumper_overhang_at_the_met2_enclosure_passes(tmp_path):
    layout = Layout("overhang_full")
    _jumper(layout, 0, 1.0, 2.0, rules.MET2_ENCLOSURE_VIA1_ONE_SIDE.value_um)
    assert _count(tmp_path, layout, "met2.5 - met2.4") == 0


def test_jumper_overhang_past_the_met2_enclosure_fails(tmp_path):
    layout = Layout("overhang_short")
    _jumper(layout, 0, 1.0, 2.0, rules.MET2_ENCLOSURE_VIA1_ONE_SIDE.value_um - 0.005)
    assert _count(tmp_path, layout, "met2.5 - met2.4") > 0


def _pins_on_one_track(name, pitch):
    layout = Layout(name)
    _pin(layout, 0, LOWER_TRACK)
    _pin(layout, pitch, LOWER_TRACK)
    return layout


def test_pins_one_column_apart_on_one_track_pass(tmp_path):
    layout = _pins_on_one_track("pins_column", TEMPLATE.vertical_pitch)
    assert _count(tmp_path, layout, "met1.2") == 0


def test_pins_under_a_column_apart_on_one_track_fail(tmp_path):
    layout = _pins_on_one_track("pins_crowded", TEMPLATE.vertical_pitch - 0.005)
    assert _count(tmp_path, layout, "met1.2") > 0


def _pin_beside_jumper(name, pitch):
    layout = Layout(name)
    _jumper(layout, 0, 1.0, 2.0, rules.MET2_ENCLOSURE_VIA1_ONE_SIDE.value_um)
    _pin(layout, pitch, 1.5)
    return layout


PIN_BESIDE_JUMPER = VIA1_HALF + TEMPLATE.pin_width / 2 + rules.MET2_SPACING.value_um


def test_pin_beside_a_jumper_at_the_met2_spacing_passes(tmp_path):
    layout = _pin_beside_jumper("pin_spaced", PIN_BESIDE_JUMPER)
    assert _count(tmp_path, layout, "met2.2") == 0


def test_pin_beside_a_jumper_past_the_met2_spacing_fails(tmp_path):
    layout = _pin_beside_jumper("pin_crowded", PIN_BESIDE_JUMPER - 0.005)
    assert _count(tmp_path, layout, "met2.2") > 0


# two pins between met3 tracks, so that their via1 pads are apart in height
def _pins_side_by_side(name, pitch):
    layout = Layout(name)
    _pin(layout, 0, 1.36)
    _pin(layout, pitch, 2.04)
    return layout


def test_pins_at_the_met2_spacing_pass(tmp_path):
    layout = _pins_side_by_side("pins_spaced", TEMPLATE.pin_width + rules.MET2_SPACING.value_um)
    assert _count(tmp_path, layout, "met2.2") == 0


def test_pins_past_the_met2_spacing_fail(tmp_path):
    layout = _pins_side_by_side("pins_touching", TEMPLATE.pin_width + rules.MET2_SPACING.value_um - 0.005)
    assert _count(tmp_path, layout, "met2.2") > 0


def _via2_near_pin_end(name, inset):
    layout = Layout(name)
    low, _ = _pin(layout, 0, 1.02)
    _via2(layout, 0, round(low + inset, 3))
    return layout


def test_via2_at_its_site_margin_inside_a_pin_passes(tmp_path):
    layout = _via2_near_pin_end("via2_inside", pins.via2_site_margin())
    assert _count(tmp_path, layout, "via2.4a - via2.4") == 0


def test_via2_past_its_site_margin_inside_a_pin_fails(tmp_path):
    layout = _via2_near_pin_end("via2_overhung", pins.via2_site_margin() - 0.005)
    assert _count(tmp_path, layout, "via2.4a - via2.4") > 0


# met3 pads of pins on neighbouring vertical tracks, each with via2 on a met3 track
def _neighbour_via2(name, rise):
    layout = Layout(name)
    for x, y in ((0, 1.02), (TEMPLATE.vertical_pitch, round(1.02 + rise, 3))):
        _pin(layout, x, y)
        _via2(layout, x, y)
    return layout


def test_neighbour_pins_take_via2_a_met3_pitch_apart(tmp_path):
    layout = _neighbour_via2("via2_staggered", TEMPLATE.met3_pitch)
    assert _count(tmp_path, layout, "met3.2") == 0


def test_neighbour_pins_cannot_take_via2_on_one_met3_track(tmp_path):
    layout = _neighbour_via2("via2_shared", 0)
    assert _count(tmp_path, layout, "met3.2") > 0


def test_pin_on_its_own_mcon_pad_is_clean(tmp_path):
    layout = Layout("pin_stacked")
    pitch = TEMPLATE.track_pitch
    layout.paint("locali", -STRAP_HALF, LOWER_TRACK - pitch, STRAP_HALF, LOWER_TRACK + pitch)
    _mcon(layout, 0, LOWER_TRACK)
    _pin(layout, 0, LOWER_TRACK)
    assert _reasons(tmp_path, layout) == []


def _keeper_beside_pfet(name, pitch):
    layout = Layout(name)
    layout.paint("nwell", -1.5, TEMPLATE.nwell_edge, 2.5, 4.08)
    layout.paint("pdiff", -0.4, P_BOTTOM, pitch + 0.4, P_BOTTOM + 0.42)
    for x, hvt in ((0, True), (pitch, False)):
        layout.paint("poly", x - 0.075, P_BOTTOM - 0.13, x + 0.075, P_BOTTOM + 0.55)
        if hvt:
            layout.paint("pfethvt", x - 0.075, P_BOTTOM, x + 0.075, P_BOTTOM + 0.42)
    return layout


def test_hvt_keeper_at_its_pitch_from_an_svt_pfet_passes(tmp_path):
    layout = _keeper_beside_pfet("keeper_far", SLICE.hvt_svt_gate_pitch_um)
    assert _count(tmp_path, layout, "hvtp.4") == 0


def test_hvt_keeper_a_grid_step_nearer_an_svt_pfet_fails(tmp_path):
    layout = _keeper_beside_pfet("keeper_near", round(SLICE.hvt_svt_gate_pitch_um - GRID, 3))
    assert _count(tmp_path, layout, "hvtp.4") > 0


def test_rule_values_match_magic_spacing():
    assert rules.LI_SPACING.value_um == 0.17
    assert rules.MCON_SPACING.value_um == 0.19
    assert rules.HVT_GATE_SPACING_SVT_GATE.value_um == 0.36
