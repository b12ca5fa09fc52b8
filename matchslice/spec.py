import re
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from matchslice import ROOT, MatchsliceError
from matchslice import pins, rules
from matchslice.place import Template

DEFAULT_PATH = ROOT / "specs" / "slice.toml"

# a row may be twice the tap distance less this, keeping its middle 1 um inside the tap distance
TAP_ROW_ALLOWANCE_UM = 2.0

# the narrowest met2 strap that a sky130hd block's power grid landed via2 on; the bare via2 landing is 0.28 um
LEAST_SUPPLY_STRAP_UM = 0.30

ROUTING_LAYERS = ("met1", "met2", "met3", "met4", "met5")


@dataclass(frozen=True)
class Slice:
    horizontal_track_pitch_um: float
    vertical_track_pitch_um: float
    first_vertical_track_um: float
    bit_pitch_um: float
    rail_width_um: float
    free_met1_first_um: float
    free_met1_last_um: float
    free_met1_tracks: int
    signal_wire_width_um: float
    n_band_bottom_um: float
    n_band_top_um: float
    nwell_edge_um: float
    gate_contact_window_bottom_um: float
    gate_contact_window_top_um: float
    p_band_bottom_um: float
    p_band_top_um: float
    column_grid_um: float
    gate_contact_spacing_um: float
    width_step_spacing_um: float
    strap_beside_pad_spacing_um: float
    uncontacted_gate_pitch_um: float
    split_gate_pitch_um: float
    diffusion_break_pitch_um: float
    mcon_column_spacing_tracks: int
    jumper_lower_track: int
    jumper_upper_track: int
    jumper_overhang_um: float
    hvt_svt_gate_spacing_um: float
    hvt_svt_gate_pitch_um: float
    min_nfet_width_um: float
    min_gate_length_um: float
    longest_row_um: float
    tap_distance_um: float
    tap_width_um: float
    supply_strap_width_um: float
    signal_pin_layer: str
    least_pin_width_um: float
    least_pin_length_um: float
    met3_track_pitch_um: float
    met3_first_track_um: float
    spine_end_margin_um: float

    @property
    def bit_tracks(self) -> int:
        return _nm(self.bit_pitch_um) // _nm(self.horizontal_track_pitch_um)

    @property
    def free_met1_track_ys(self) -> tuple[float, ...]:
        return tuple(
            round(self.free_met1_first_um + index * self.horizontal_track_pitch_um, 3)
            for index in range(self.free_met1_tracks)
        )

    def vertical_track_x(self, index: int) -> float:
        return round(self.first_vertical_track_um + index * self.vertical_track_pitch_um, 3)

    def via2_sites(self, low_um: float, high_um: float) -> tuple[float, ...]:
        return pins.via2_sites(low_um, high_um, self.met3_first_track_um, self.met3_track_pitch_um)

    def nearest_vertical_track(self, x_um: float) -> tuple[int, float]:
        """Index of the vertical track nearest to x and the offset of x from it, in um."""
        index = round((x_um - self.first_vertical_track_um) / self.vertical_track_pitch_um)
        return index, round(x_um - self.vertical_track_x(index), 6)


KEY_TYPES = {field.name: field.type for field in fields(Slice)}

# track numbers that may be the first track
NON_NEGATIVE = ("jumper_lower_track", "jumper_upper_track")


def load(path=None) -> Slice:
    path = Path(path) if path is not None else DEFAULT_PATH
    try:
        text = path.read_text()
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read the slice spec ({error.strerror})") from None
    lines = text.splitlines()

    # parse
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MatchsliceError(_garbled(path, lines, error)) from None
    key_lines = _key_lines(lines)

    # keys and types
    problems = []
    for key in data:
        if key not in KEY_TYPES:
            problems.append(f"{_where(path, key_lines, key)}: key {key}: unknown key")
    for key, kind in KEY_TYPES.items():
        if key not in data:
            problems.append(f"{path}: key {key}: missing")
            continue
        value = data[key]
        if not _has_type(value, kind):
            problems.append(
                f"{_where(path, key_lines, key)}: key {key}: expected {_type_word(kind)}, "
                f"found {type(value).__name__} {value!r}"
            )
    if problems:
        raise MatchsliceError("\n".join(problems))

    template = Slice(**{key: (float(data[key]) if kind is float else data[key])
                        for key, kind in KEY_TYPES.items()})

    # rule margins
    breaches = check(template)
    if breaches:
        raise MatchsliceError("\n".join(
            _breach_text(path, key_lines, keys, message) for keys, message in breaches
        ))
    return template


def template(slice_template: Slice):
    """The placer's and router's view of the template (matchslice.place.Template)."""
    t = slice_template
    return Template(
        column_pitch=t.column_grid_um,
        first_column=t.first_vertical_track_um,
        vertical_pitch=t.vertical_track_pitch_um,
        first_track=t.first_vertical_track_um,
        track_pitch=t.horizontal_track_pitch_um,
        bit_pitch=t.bit_pitch_um,
        rail_width=t.rail_width_um,
        tracks=t.free_met1_track_ys,
        n_band=(t.n_band_bottom_um, t.n_band_top_um),
        p_band=(t.p_band_bottom_um, t.p_band_top_um),
        nwell_edge=t.nwell_edge_um,
        window=(t.gate_contact_window_bottom_um, t.gate_contact_window_top_um),
        longest_row=t.longest_row_um,
        pin_length=t.least_pin_length_um,
        pin_width=t.least_pin_width_um,
        met3_first_track=t.met3_first_track_um,
        met3_pitch=t.met3_track_pitch_um,
        tap_width=t.tap_width_um,
        strap_width=t.supply_strap_width_um,
        spine_margin=t.spine_end_margin_um,
        jumper_tracks=(t.free_met1_track_ys[t.jumper_lower_track], t.free_met1_track_ys[t.jumper_upper_track]),
        jumper_overhang=t.jumper_overhang_um,
        gate_contact=t.gate_contact_spacing_um,
        width_step=t.width_step_spacing_um,
        uncontacted_pitch=t.uncontacted_gate_pitch_um,
        break_pitch=t.diffusion_break_pitch_um,
        hvt_pitch=t.hvt_svt_gate_pitch_um,
    )


def check(template: Slice) -> list[tuple[tuple[str, ...], str]]:
    """Every breach of the template as (keys, message), the key most likely moved first."""
    breaches = []

    def need(condition, keys, message):
        if not condition:
            breaches.append(((keys,) if isinstance(keys, str) else tuple(keys), message))

    def margin(keys, drawn_nm, limit, what):
        need(drawn_nm >= _nm(limit.value_um), keys,
             f"{what} is {drawn_nm / 1000:.3f} um, under {limit.name} {limit.value_um} um")

    # values
    for key, kind in KEY_TYPES.items():
        value = getattr(template, key)
        if kind is str:
            continue
        need(value > 0 or key in NON_NEGATIVE, key, f"{value} must be positive")
        if kind is float and value > 0:
            need(_on_grid(value), key,
                 f"{value} um is off the {rules.MANUFACTURING_GRID.value_um} um grid "
                 f"({rules.MANUFACTURING_GRID.name})")
    if breaches:
        return breaches

    t = template
    nm = {key: _nm(getattr(t, key)) for key, kind in KEY_TYPES.items() if kind is float}
    horizontal = nm["horizontal_track_pitch_um"]
    vertical = nm["vertical_track_pitch_um"]
    bit = nm["bit_pitch_um"]
    mcon_pad = _nm(rules.MCON_WIDTH.value_um) + 2 * _nm(rules.MET1_ENCLOSURE_MCON.value_um)

    # tracks
    margin("horizontal_track_pitch_um", horizontal - _nm(rules.MET1_WIDTH.value_um),
           rules.MET1_SPACING, "met1 space between wires on neighbouring horizontal tracks")
    margin("vertical_track_pitch_um", vertical - _nm(rules.MET2_WIDTH.value_um),
           rules.MET2_SPACING, "met2 space between wires on neighbouring vertical tracks")
    need(2 * nm["first_vertical_track_um"] == vertical, "first_vertical_track_um",
         f"first vertical track {t.first_vertical_track_um} um must be half the vertical "
         f"track pitch {t.vertical_track_pitch_um} um, so tracks run on across abutting slices")
    need(bit % horizontal == 0, ("bit_pitch_um", "horizontal_track_pitch_um"),
         f"bit pitch {t.bit_pitch_um} um is not a whole number of "
         f"{t.horizontal_track_pitch_um} um horizontal tracks")

    # rails and free tracks
    first_free = nm["free_met1_first_um"]
    last_free = first_free + (t.free_met1_tracks - 1) * horizontal
    margin("rail_width_um", nm["rail_width_um"], rules.MET1_WIDTH, "rail width")
    need(first_free % horizontal == 0, ("free_met1_first_um", "horizontal_track_pitch_um"),
         f"first free met1 track {t.free_met1_first_um} um is not on a horizontal track")
    margin(("free_met1_first_um", "rail_width_um"),
           first_free - (nm["rail_width_um"] + mcon_pad) / 2,
           rules.MET1_SPACING, "met1 space from the rail to an mcon pad on the first free track")
    need(nm["free_met1_last_um"] == last_free,
         ("free_met1_last_um", "free_met1_first_um", "free_met1_tracks"),
         f"{t.free_met1_tracks} free met1 tracks from {t.free_met1_first_um} um end at "
         f"{last_free / 1000:.3f} um, not {t.free_met1_last_um} um")
    need(nm["free_met1_last_um"] == bit - first_free,
         ("free_met1_last_um", "free_met1_first_um", "bit_pitch_um"),
         f"free met1 tracks {t.free_met1_first_um} um to {t.free_met1_last_um} um are not "
         f"symmetric in the {t.bit_pitch_um} um bit, so a mirrored bit would move them")
    margin("signal_wire_width_um", nm["signal_wire_width_um"], rules.MET1_WIDTH,
           "met1 signal wire width")
    margin("signal_wire_width_um", horizontal - nm["signal_wire_width_um"], rules.MET1_SPACING,
           "met1 space between signal wires on neighbouring tracks")
    margin("mcon_column_spacing_tracks", t.mcon_column_spacing_tracks * horizontal - mcon_pad,
           rules.MET1_SPACING, "met1 space between two mcon pads in one column")

    # neighbouring columns
    via_pad_x = _nm(rules.VIA1_WIDTH.value_um) + 2 * _nm(rules.MET1_ENCLOSURE_VIA1_ONE_SIDE.value_um)
    via_pad_met2 = _nm(rules.VIA1_WIDTH.value_um) + 2 * _nm(rules.MET2_ENCLOSURE_VIA1.value_um)
    margin("vertical_track_pitch_um", vertical - via_pad_x, rules.MET1_SPACING,
           "met1 space between via1 pads on one track in neighbouring columns")
    margin("vertical_track_pitch_um", vertical - via_pad_met2, rules.MET2_SPACING,
           "met2 space between pins or jumpers in neighbouring columns")

    # bands
    n_bottom, n_top = nm["n_band_bottom_um"], nm["n_band_top_um"]
    p_bottom, p_top = nm["p_band_bottom_um"], nm["p_band_top_um"]
    nwell = nm["nwell_edge_um"]
    margin("n_band_bottom_um", 2 * n_bottom, rules.DIFFUSION_SPACING,
           "space to the mirrored n band")
    margin(("p_band_top_um", "bit_pitch_um"), 2 * (bit - p_top), rules.DIFFUSION_SPACING,
           "space to the mirrored p band")
    need(n_top - n_bottom >= nm["min_nfet_width_um"],
         ("n_band_top_um", "n_band_bottom_um", "min_nfet_width_um"),
         f"n band is {(n_top - n_bottom) / 1000:.3f} um high, under the least nfet width "
         f"{t.min_nfet_width_um} um")
    margin(("p_band_bottom_um", "p_band_top_um"), p_top - p_bottom, rules.TRANSISTOR_MIN_WIDTH,
           "p band height")
    margin(("n_band_top_um", "nwell_edge_um"), nwell - n_top, rules.NWELL_SPACING_N_DIFFUSION,
           "space from the n band to the nwell edge")
    margin(("p_band_bottom_um", "nwell_edge_um"), p_bottom - nwell,
           rules.NWELL_ENCLOSURE_P_DIFFUSION, "nwell enclosure of the p band")

    # gate contact window
    window_bottom = nm["gate_contact_window_bottom_um"]
    window_top = nm["gate_contact_window_top_um"]
    margin(("gate_contact_window_bottom_um", "n_band_top_um"), window_bottom - n_top,
           rules.POLY_LICON_SPACING_DIFFUSION, "space from the n band to the gate contact window")
    margin(("gate_contact_window_top_um", "p_band_bottom_um"), p_bottom - window_top,
           rules.POLY_LICON_SPACING_P_DIFFUSION, "space from the gate contact window to the p band")
    stacked = (2 * _nm(rules.LICON_WIDTH.value_um) + 2 * _nm(rules.POLY_ENCLOSURE_LICON.value_um)
               + _nm(rules.POLY_SPACING.value_um))
    need(window_top - window_bottom >= stacked,
         ("gate_contact_window_top_um", "gate_contact_window_bottom_um"),
         f"gate contact window is {(window_top - window_bottom) / 1000:.3f} um, under the "
         f"{stacked / 1000:.3f} um of two stacked poly contacts "
         f"({rules.LICON_WIDTH.name}, {rules.POLY_ENCLOSURE_LICON.name}, {rules.POLY_SPACING.name})")

    # jumpers of crossed gate pairs
    licon = _nm(rules.LICON_WIDTH.value_um)
    mcon = _nm(rules.MCON_WIDTH.value_um)
    tracks = t.free_met1_tracks
    need(0 <= t.jumper_lower_track < t.jumper_upper_track < tracks,
         ("jumper_lower_track", "jumper_upper_track"),
         f"jumper tracks {t.jumper_lower_track} and {t.jumper_upper_track} must rise and lie "
         f"among the {tracks} free met1 tracks")
    lower_landing = first_free + t.jumper_lower_track * horizontal
    upper_landing = first_free + t.jumper_upper_track * horizontal
    margin("jumper_lower_track", window_top - licon - max(lower_landing + mcon // 2, window_bottom + licon),
           rules.LI_SPACING, "li1 space from a jumper's landing on a lower gate pad to the upper pad")
    margin("jumper_upper_track", min(upper_landing - mcon // 2, window_top - licon) - (window_bottom + licon),
           rules.LI_SPACING, "li1 space from a jumper's landing on an upper gate pad to the lower pad")
    margin("jumper_overhang_um", nm["jumper_overhang_um"], rules.MET2_ENCLOSURE_VIA1_ONE_SIDE,
           "met2 past the via1 at a jumper's end")

    # columns
    grid = nm["column_grid_um"]
    least_length = nm["min_gate_length_um"]
    licon_half = _nm(rules.LICON_WIDTH.value_um) // 2
    reach = licon_half + _nm(rules.DIFFUSION_ENCLOSURE_LICON.value_um)
    pad = _nm(rules.LICON_WIDTH.value_um) + 2 * _nm(rules.POLY_ENCLOSURE_LICON_ONE_SIDE.value_um)
    pad_li = _nm(rules.LICON_WIDTH.value_um) + 2 * _nm(rules.LI_ENCLOSURE_LICON_ONE_SIDE.value_um)
    need(2 * grid == vertical, ("column_grid_um", "vertical_track_pitch_um"),
         f"column grid {t.column_grid_um} um is not half the vertical track pitch "
         f"{t.vertical_track_pitch_um} um, so every other column would miss the tracks")
    for key in ("gate_contact_spacing_um", "width_step_spacing_um", "strap_beside_pad_spacing_um",
                "uncontacted_gate_pitch_um", "split_gate_pitch_um", "diffusion_break_pitch_um",
                "hvt_svt_gate_pitch_um"):
        need(grid > 0 and nm[key] % grid == 0, (key, "column_grid_um"),
             f"{getattr(t, key)} um is not a whole number of {t.column_grid_um} um grid steps")
    gate_contact = nm["gate_contact_spacing_um"]
    margin("gate_contact_spacing_um", gate_contact - least_length // 2 - licon_half,
           rules.DIFFUSION_LICON_SPACING_GATE, "space from a gate of the least length to a diffusion contact")
    margin("gate_contact_spacing_um", gate_contact - least_length // 2 + reach,
           rules.DIFFUSION_EXTENSION_PAST_GATE, "diffusion past a gate of the least length at an end contact")
    margin("width_step_spacing_um", nm["width_step_spacing_um"] - least_length // 2 - reach,
           rules.POLY_SPACING_DIFFUSION, "space from a narrower finger's poly to the wider diffusion beyond its contact")
    strap = nm["strap_beside_pad_spacing_um"]
    margin("strap_beside_pad_spacing_um", strap - pad_li // 2 - _nm(rules.LI_WIDTH.value_um) // 2,
           rules.LI_SPACING, "li1 space from a gate pad to a strap in the next contact column")
    margin("strap_beside_pad_spacing_um", strap - 2 * (_nm(rules.MCON_WIDTH.value_um) // 2
                                                       + _nm(rules.MET1_ENCLOSURE_MCON_ONE_SIDE.value_um)),
           rules.MET1_SPACING, "met1 space between mcon pads of neighbouring columns on one track")
    margin("uncontacted_gate_pitch_um", nm["uncontacted_gate_pitch_um"] - least_length,
           rules.POLY_SPACING, "poly space between series gates that share diffusion")
    margin("split_gate_pitch_um", nm["split_gate_pitch_um"] - pad, rules.POLY_SPACING,
           "poly space between gate pads at one level")
    margin("split_gate_pitch_um", nm["split_gate_pitch_um"] - pad_li, rules.LI_SPACING,
           "li1 space between gate pads at one level")
    margin("diffusion_break_pitch_um", nm["diffusion_break_pitch_um"] - 2 * reach,
           rules.DIFFUSION_SPACING, "diffusion space between contacts across a break")
    margin("hvt_svt_gate_spacing_um", nm["hvt_svt_gate_spacing_um"],
           rules.HVT_GATE_SPACING_SVT_GATE, "hvt to svt gate spacing")
    hvt_gap = nm["hvt_svt_gate_pitch_um"] - least_length
    need(hvt_gap >= nm["hvt_svt_gate_spacing_um"],
         ("hvt_svt_gate_pitch_um", "hvt_svt_gate_spacing_um"),
         f"gates {t.hvt_svt_gate_pitch_um} um apart are {hvt_gap / 1000:.3f} um apart at the least "
         f"length, under {t.hvt_svt_gate_spacing_um} um")
    margin("mcon_column_spacing_tracks", t.mcon_column_spacing_tracks * horizontal - _nm(rules.MCON_WIDTH.value_um),
           rules.MCON_SPACING, "mcon space between two mcons in one or neighbouring columns")

    # devices
    margin("min_nfet_width_um", nm["min_nfet_width_um"], rules.TRANSISTOR_MIN_WIDTH,
           "least nfet width")
    margin("min_gate_length_um", nm["min_gate_length_um"], rules.MIN_GATE_LENGTH,
           "least gate length")

    # taps
    row_limit = 2 * nm["tap_distance_um"] - _nm(TAP_ROW_ALLOWANCE_UM)
    need(nm["longest_row_um"] <= row_limit, ("longest_row_um", "tap_distance_um"),
         f"longest row {t.longest_row_um} um is over twice the tap distance less "
         f"{TAP_ROW_ALLOWANCE_UM} um ({row_limit / 1000:.3f} um)")
    tap = nm["tap_width_um"]
    need(tap % vertical == 0 and tap >= 2 * vertical, ("tap_width_um", "vertical_track_pitch_um"),
         f"tap width {t.tap_width_um} um is not a whole number of at least two "
         f"{t.vertical_track_pitch_um} um vertical tracks, one for each supply strap")

    # supply straps
    strap = nm["supply_strap_width_um"]
    landing = _nm(rules.VIA2_WIDTH.value_um) + 2 * _nm(rules.MET2_ENCLOSURE_VIA2.value_um)
    need(strap >= landing, "supply_strap_width_um",
         f"supply strap {t.supply_strap_width_um} um is under the {landing / 1000:.2f} um that via2 lands on "
         f"({rules.VIA2_WIDTH.name}, {rules.MET2_ENCLOSURE_VIA2.name})")
    need(strap >= _nm(LEAST_SUPPLY_STRAP_UM), "supply_strap_width_um",
         f"supply strap {t.supply_strap_width_um} um is under {LEAST_SUPPLY_STRAP_UM} um, the narrowest "
         f"strap that a block's power grid has landed via2 on")
    margin(("supply_strap_width_um", "vertical_track_pitch_um"), vertical - strap, rules.MET2_SPACING,
           "met2 space between the two supply straps of a tap")

    # pins and spines
    need(t.signal_pin_layer in ROUTING_LAYERS, "signal_pin_layer",
         f"{t.signal_pin_layer!r} is not one of {', '.join(ROUTING_LAYERS)}")
    margin("spine_end_margin_um", nm["spine_end_margin_um"], rules.MET2_SPACING,
           "spine end margin to the slice edge")
    pin_width = nm["least_pin_width_um"]
    via2_landing = _nm(rules.VIA2_WIDTH.value_um) + 2 * _nm(rules.MET2_ENCLOSURE_VIA2.value_um)
    need(pin_width >= via2_landing, "least_pin_width_um",
         f"least pin width {t.least_pin_width_um} um is under the {via2_landing / 1000:.2f} um that via2 "
         f"lands on ({rules.VIA2_WIDTH.name}, {rules.MET2_ENCLOSURE_VIA2.name})")
    margin(("least_pin_width_um", "vertical_track_pitch_um"), vertical - pin_width, rules.MET2_SPACING,
           "met2 space between pins on neighbouring vertical tracks")
    pin = nm["least_pin_length_um"]
    met3_pitch, met3_first = nm["met3_track_pitch_um"], nm["met3_first_track_um"]
    need(pin >= met3_pitch, ("least_pin_length_um", "met3_track_pitch_um"),
         f"least pin length {t.least_pin_length_um} um is under one met3 pitch, "
         f"{t.met3_track_pitch_um} um, so a met3 track could miss a pin")
    need(2 * met3_first == met3_pitch, ("met3_first_track_um", "met3_track_pitch_um"),
         f"first met3 track {t.met3_first_track_um} um is not half the met3 pitch "
         f"{t.met3_track_pitch_um} um, so a slice placed MX would move its pins off the met3 tracks")
    need(bit % met3_pitch == 0, ("bit_pitch_um", "met3_track_pitch_um"),
         f"bit pitch {t.bit_pitch_um} um is not a whole number of {t.met3_track_pitch_um} um "
         f"met3 tracks, so bits would differ in their via2 sites")

    # pins of two mirrored bits, at their longest
    spans = [span for y in t.free_met1_track_ys
             for span in pins.spans(y, t.met3_first_track_um, t.met3_track_pitch_um, t.least_pin_length_um,
                                    t.bit_pitch_um, t.spine_end_margin_um)]
    margin(("least_pin_length_um", "met3_track_pitch_um", "free_met1_first_um"), 2 * min(_nm(low) for low, _ in spans),
           rules.MET2_SPACING, "met2 space between the lowest pins of two mirrored bits")
    margin(("least_pin_length_um", "met3_track_pitch_um", "free_met1_last_um"), 2 * (bit - max(_nm(high) for _, high in spans)),
           rules.MET2_SPACING, "met2 space between the highest pins of two mirrored bits")
    return breaches


def _nm(value_um: float) -> int:
    return round(value_um * 1000)


def _on_grid(value_um: float) -> bool:
    grid = _nm(rules.MANUFACTURING_GRID.value_um)
    return abs(value_um * 1000 - _nm(value_um)) < 1e-6 and _nm(value_um) % grid == 0


def _has_type(value, kind) -> bool:
    if isinstance(value, bool):
        return False
    if kind is float:
        return isinstance(value, (int, float))
    return isinstance(value, kind)


def _type_word(kind) -> str:
    return {float: "a number", int: "an integer", str: "a string"}[kind]


def _key_lines(lines: list[str]) -> dict[str, int]:
    found = {}
    for number, line in enumerate(lines, start=1):
        match = re.match(r"\s*\[*\s*([A-Za-z0-9_\-]+)\s*[=\]]", line)
        if match and match.group(1) not in found:
            found[match.group(1)] = number
    return found


def _where(path: Path, key_lines: dict[str, int], key: str) -> str:
    return f"{path}:{key_lines[key]}" if key in key_lines else f"{path}"


def _breach_text(path: Path, key_lines: dict[str, int], keys: tuple[str, ...], message: str) -> str:
    if len(keys) == 1:
        return f"{_where(path, key_lines, keys[0])}: key {keys[0]}: {message}"
    named = ", ".join(f"{key} (line {key_lines[key]})" if key in key_lines else key for key in keys)
    return f"{_where(path, key_lines, keys[0])}: keys {named}: {message}"


def _garbled(path: Path, lines: list[str], error: tomllib.TOMLDecodeError) -> str:
    match = re.search(r"at line (\d+)", str(error))
    reason = re.sub(r"\s*\(at line \d+, column \d+\)", "", str(error))
    if not match:
        return f"{path}: garbled TOML ({reason})"
    number = int(match.group(1))
    text = lines[number - 1] if 0 < number <= len(lines) else ""
    key = re.match(r"\s*\[*\s*([^\s=\]]+)", text)
    key_text = f"key {key.group(1)}" if key else "no key"
    return f"{path}:{number}: {key_text}: garbled line {text.strip()!r} ({reason})"
