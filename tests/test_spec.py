import dataclasses
import re
from pathlib import Path

import pytest

from matchslice import MatchsliceError, spec

COMMITTED = spec.DEFAULT_PATH
CASES = Path(__file__).parent / "cases" / "spec"


def edited(tmp_path, drop=(), append="", **values):
    lines = []
    for line in COMMITTED.read_text().splitlines():
        key = line.split("=", 1)[0].strip()
        if key in drop:
            continue
        if key in values:
            line = f"{key} = {values.pop(key)}"
        lines.append(line)
    assert not values, f"keys not in the committed spec: {values}"
    path = tmp_path / "slice.toml"
    path.write_text("\n".join(lines) + "\n" + append)
    return path


def line_of(path, key):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if re.match(rf"\s*\[?{key}\b", line):
            return number
    raise AssertionError(f"{key} not in {path}")


def names_key_and_line(message, path, key):
    number = line_of(path, key)
    return f"{path}:{number}: key {key}:" in message or f"{key} (line {number})" in message


def breaches_of(**values):
    template = dataclasses.replace(spec.load(), **values)
    return spec.check(template)


def test_committed_spec_loads():
    template = spec.load()
    assert template == spec.load(COMMITTED)
    assert template.bit_tracks == 12
    assert template.free_met1_track_ys[0] == 0.68
    assert template.free_met1_track_ys[-1] == 3.40
    assert len(template.free_met1_track_ys) == 9
    assert template.column_grid_um == 0.23
    assert template.vertical_track_x(3) == 1.61
    assert template.nearest_vertical_track(1.615) == (3, 0.005)
    assert spec.check(template) == []


def test_slice_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.load().bit_pitch_um = 4.42


# each row: the key moved, its value on the rule limit, its value 0.01 um past, the rule named
BAND_LIMITS = [
    ("n_band_top_um", "1.35", "1.36", "licon.14"),
    ("n_band_bottom_um", "0.135", "0.125", "difftap.3"),
    ("n_band_bottom_um", "0.93", "0.94", "least nfet width"),
    ("nwell_edge_um", "1.69", "1.68", "difftap.9"),
    ("nwell_edge_um", "2.27", "2.28", "difftap.8"),
    ("p_band_bottom_um", "2.45", "2.44", "licon.9 + psdm.5a"),
    ("p_band_top_um", "3.945", "3.955", "difftap.3"),
    ("p_band_top_um", "2.87", "2.86", "difftap.2"),
    ("gate_contact_window_bottom_um", "1.54", "1.53", "licon.14"),
    ("gate_contact_window_top_um", "2.215", "2.225", "licon.9 + psdm.5a"),
    ("gate_contact_window_bottom_um", "1.565", "1.575", "two stacked poly contacts"),
    ("gate_contact_window_top_um", "2.19", "2.18", "two stacked poly contacts"),
    ("longest_row_um", "28.0", "28.01", "twice the tap distance"),
    ("tap_distance_um", "15.0", "14.99", "twice the tap distance"),
]


@pytest.mark.parametrize("key, on_limit, past, rule", BAND_LIMITS)
def test_band_on_limit_passes(tmp_path, key, on_limit, past, rule):
    spec.load(edited(tmp_path, **{key: on_limit}))


@pytest.mark.parametrize("key, on_limit, past, rule", BAND_LIMITS)
def test_band_past_limit_fails(tmp_path, key, on_limit, past, rule):
    path = edited(tmp_path, **{key: past})
    with pytest.raises(MatchsliceError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert rule in message
    assert message.startswith(f"{path}:")
    assert names_key_and_line(message, path, key)


@pytest.mark.parametrize("pitch", ["4.09", "4.07"])
def test_bit_pitch_off_the_track_grid_fails(tmp_path, pitch):
    path = edited(tmp_path, bit_pitch_um=pitch)
    with pytest.raises(MatchsliceError, match="not a whole number of 0.34 um horizontal tracks") as caught:
        spec.load(path)
    assert names_key_and_line(str(caught.value), path, "bit_pitch_um")


@pytest.mark.parametrize("key, value", [
    ("vertical_track_pitch_um", "0.0"),
    ("first_vertical_track_um", "-0.23"),
    ("horizontal_track_pitch_um", "-0.34"),
    ("free_met1_tracks", "0"),
])
def test_track_values_must_be_positive(tmp_path, key, value):
    path = edited(tmp_path, **{key: value})
    with pytest.raises(MatchsliceError, match=rf"key {key}: .* must be positive"):
        spec.load(path)


def test_length_off_the_grid_fails(tmp_path):
    with pytest.raises(MatchsliceError, match=r"key n_band_bottom_um: 0.302 um is off the 0.005 um grid"):
        spec.load(edited(tmp_path, n_band_bottom_um="0.302"))


def test_first_vertical_track_must_be_half_a_pitch(tmp_path):
    with pytest.raises(MatchsliceError, match="key first_vertical_track_um: .* half the vertical"):
        spec.load(edited(tmp_path, first_vertical_track_um="0.235"))


# rules whose limit moves other values too, so each is judged by the breach it names alone
# each row: key, value on the limit, value past it, the rule named
TEMPLATE_LIMITS = [
    ("horizontal_track_pitch_um", 0.28, 0.275, "met1.2"),
    ("vertical_track_pitch_um", 0.40, 0.395, "met2.2"),
    ("vertical_track_pitch_um", 0.46, 0.455, "met1.2"),
    ("jumper_overhang_um", 0.085, 0.08, "met2.5"),
    ("gate_contact_spacing_um", 0.215, 0.21, "licon.11"),
    ("gate_contact_spacing_um", 0.20, 0.195, "poly.7"),
    ("width_step_spacing_um", 0.275, 0.27, "poly.4"),
    ("strap_beside_pad_spacing_um", 0.42, 0.415, "li.3"),
    ("strap_beside_pad_spacing_um", 0.43, 0.425, "met1.2"),
    ("uncontacted_gate_pitch_um", 0.36, 0.355, "poly.2"),
    ("split_gate_pitch_um", 0.54, 0.535, "poly.2"),
    ("split_gate_pitch_um", 0.50, 0.495, "li.3"),
    ("diffusion_break_pitch_um", 0.52, 0.515, "difftap.3"),
    ("mcon_column_spacing_tracks", 2, 1, "mcon.2"),
    ("rail_width_um", 0.14, 0.13, "met1.1"),
    ("free_met1_first_um", 0.495, 0.49, "met1.2"),
    ("signal_wire_width_um", 0.14, 0.13, "met1.1"),
    ("signal_wire_width_um", 0.20, 0.21, "met1.2"),
    ("mcon_column_spacing_tracks", 2, 1, "met1.2"),
    ("hvt_svt_gate_spacing_um", 0.36, 0.35, "hvtp.4"),
    ("min_nfet_width_um", 0.42, 0.41, "difftap.2"),
    ("min_gate_length_um", 0.15, 0.14, "poly.1a"),
    ("spine_end_margin_um", 0.14, 0.13, "met2.2"),
    ("supply_strap_width_um", 0.30, 0.295, "narrowest strap"),
    ("supply_strap_width_um", 0.32, 0.325, "met2.2"),
    ("least_pin_length_um", 0.68, 0.675, "one met3 pitch"),
    ("least_pin_length_um", 1.22, 1.225, "met2.2"),
    ("least_pin_width_um", 0.28, 0.275, "via2.4"),
    ("least_pin_width_um", 0.32, 0.325, "met2.2"),
]


def named(breaches, key, rule):
    return [message for keys, message in breaches if keys[0] == key and rule in message]


@pytest.mark.parametrize("key, on_limit, past, rule", TEMPLATE_LIMITS)
def test_template_rule_limits(key, on_limit, past, rule):
    assert named(breaches_of(**{key: on_limit}), key, rule) == []
    assert named(breaches_of(**{key: past}), key, rule) != []


@pytest.mark.parametrize("values, key", [
    ({"column_grid_um": 0.25}, "column_grid_um"),
    ({"gate_contact_spacing_um": 0.25}, "gate_contact_spacing_um"),
    ({"split_gate_pitch_um": 0.70}, "split_gate_pitch_um"),
    ({"hvt_svt_gate_pitch_um": 0.46}, "hvt_svt_gate_pitch_um"),
    ({"free_met1_tracks": 8}, "free_met1_last_um"),
    ({"free_met1_last_um": 3.74, "free_met1_tracks": 10}, "free_met1_last_um"),
    ({"free_met1_first_um": 0.69}, "free_met1_first_um"),
    ({"signal_pin_layer": "met7"}, "signal_pin_layer"),
    ({"tap_width_um": 0.46}, "tap_width_um"),
    ({"tap_width_um": 1.15}, "tap_width_um"),
    ({"met3_first_track_um": 0.68}, "met3_first_track_um"),
    ({"met3_track_pitch_um": 0.72, "met3_first_track_um": 0.36}, "bit_pitch_um"),
])
def test_template_consistency(values, key):
    assert any(keys[0] == key for keys, _ in breaches_of(**values))


def test_lower_jumper_landing_on_the_li_spacing_from_the_upper_pad():
    # the upper pad then starts at 2.125 - 0.17 = 1.955, exactly li.3 above the landing's strap top 1.785
    assert named(breaches_of(gate_contact_window_top_um=2.125), "jumper_lower_track", "li.3") == []
    assert named(breaches_of(gate_contact_window_top_um=2.12), "jumper_lower_track", "li.3") != []


def test_jumper_tracks_must_rise():
    breaches = breaches_of(jumper_lower_track=4, jumper_upper_track=4)
    assert named(breaches, "jumper_lower_track", "must rise") != []


def test_via2_landing_names_its_rules():
    assert named(breaches_of(supply_strap_width_um=0.28), "supply_strap_width_um", "via2.4") == []
    assert named(breaches_of(supply_strap_width_um=0.275), "supply_strap_width_um", "via2.4") != []


def test_hvt_gate_pitch_on_limit():
    # 0.69 um less the least gate length is 0.54 um, so the limit needs a wider spacing
    assert named(breaches_of(hvt_svt_gate_spacing_um=0.54), "hvt_svt_gate_pitch_um", "") == []
    assert named(breaches_of(hvt_svt_gate_spacing_um=0.545), "hvt_svt_gate_pitch_um", "") != []


def test_unknown_key_fails(tmp_path):
    path = edited(tmp_path, append="rail_width_nm = 480\n")
    with pytest.raises(MatchsliceError) as caught:
        spec.load(path)
    assert f"{path}:{line_of(path, 'rail_width_nm')}: key rail_width_nm: unknown key" in str(caught.value)


def test_table_is_an_unknown_key(tmp_path):
    path = edited(tmp_path, append="[bands]\nn_top_um = 1.35\n")
    with pytest.raises(MatchsliceError) as caught:
        spec.load(path)
    assert f"{path}:{line_of(path, 'bands')}: key bands: unknown key" in str(caught.value)


def test_missing_key_fails(tmp_path):
    path = edited(tmp_path, drop=("spine_end_margin_um",))
    with pytest.raises(MatchsliceError, match=rf"{re.escape(str(path))}: key spine_end_margin_um: missing"):
        spec.load(path)


def test_wrong_type_fails(tmp_path):
    path = edited(tmp_path, rail_width_um='"0.48"', free_met1_tracks="9.0")
    with pytest.raises(MatchsliceError) as caught:
        spec.load(path)
    message = str(caught.value)
    assert f"{path}:{line_of(path, 'rail_width_um')}: key rail_width_um: expected a number" in message
    assert f"{path}:{line_of(path, 'free_met1_tracks')}: key free_met1_tracks: expected an integer" in message


def test_boolean_is_not_a_number(tmp_path):
    with pytest.raises(MatchsliceError, match="key rail_width_um: expected a number"):
        spec.load(edited(tmp_path, rail_width_um="true"))


def test_garbled_line_fails():
    path = CASES / "garbled.toml"
    with pytest.raises(MatchsliceError, match=rf"{re.escape(str(path))}:3: key nwell_edge_um: garbled line"):
        spec.load(path)


def test_repeated_key_fails(tmp_path):
    path = edited(tmp_path, append="bit_pitch_um = 4.42\n")
    number = len(path.read_text().splitlines())
    with pytest.raises(MatchsliceError, match=rf":{number}: key bit_pitch_um: garbled line"):
        spec.load(path)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(MatchsliceError, match=rf"{re.escape(str(path))}: cannot read"):
        spec.load(path)


def test_empty_file_names_every_key(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    with pytest.raises(MatchsliceError) as caught:
        spec.load(path)
    for key in spec.KEY_TYPES:
        assert f"key {key}: missing" in str(caught.value)


def test_layout_template_carries_the_spec():
    layout = spec.template(spec.load())
    assert layout.column_pitch == 0.23
    assert layout.vertical_pitch == 0.46
    assert (layout.gate_contact, layout.width_step, layout.uncontacted_pitch) == (0.23, 0.46, 0.46)
    assert (layout.break_pitch, layout.hvt_pitch) == (0.69, 0.69)
    assert layout.first_column == 0.23
    assert layout.bit_pitch == 4.08
    assert layout.tracks == (0.68, 1.02, 1.36, 1.7, 2.04, 2.38, 2.72, 3.06, 3.4)
    assert layout.n_band == (0.30, 1.35)
    assert layout.p_band == (2.45, 3.78)
    assert layout.window == (1.54, 2.215)
    assert layout.longest_row == 28.0
    assert layout.pin_length == 0.68
    assert layout.tap_width == 0.92
    assert layout.strap_width == 0.30
