import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from matchslice import MatchsliceError
from matchslice import pins, rules, spec
from matchslice.checks import command
from matchslice.cells import CellSlice, read_cell_slice

POWER_PINS = ("VDD", "VSS")

LEF_LAYERS = (
    "nwell", "pwell", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2",
    "met3", "via3", "met4", "via4", "met5",
)

# centring tolerance of a pin on its track
TRACK_TOLERANCE_UM = 0.001

# trials of the via2 site assignment before the check gives up undecided
SITE_SEARCH_LIMIT = 10_000

TOP_STATEMENTS = {
    "VERSION", "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN", "BUSBITCHARS", "DIVIDERCHAR",
    "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE",
}
MACRO_STATEMENTS = {
    "CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "EEQ", "LEQ", "PROPERTY",
    "FIXEDMASK", "SOURCE",
}
PIN_STATEMENTS = {
    "DIRECTION", "USE", "SHAPE", "MUSTJOIN", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY",
    "GROUNDSENSITIVITY", "PROPERTY",
}
GEOMETRY_STATEMENTS = {"LAYER", "RECT", "POLYGON", "PATH", "WIDTH", "VIA", "CLASS"}


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    line: int


@dataclass
class Pin:
    name: str
    line: int
    direction: str = ""
    use: str = ""
    rects: list[Rect] = field(default_factory=list)
    polygon_lines: list[int] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    line: int
    size: tuple[float, float] | None = None
    origin: tuple[float, float] = (0.0, 0.0)
    foreign: tuple[float, float, str] = (0.0, 0.0, "N")
    pins: dict[str, Pin] = field(default_factory=dict)
    obstructions: list[Rect] = field(default_factory=list)


def read_lef(path) -> dict[str, Macro]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read the LEF ({error.strerror})") from None

    macros = {}
    state = "top"
    macro = pin = None
    layer = None

    def garbled(number, line, reason):
        where = f" in PIN {pin.name}" if pin else f" in MACRO {macro.name}" if macro else ""
        return MatchsliceError(f"{path}:{number}: garbled LEF line{where} {line.strip()!r} ({reason})")

    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        keyword = words[0].upper()
        ended = words[-1] == ";"
        body = words[1:-1] if ended else words[1:]

        if state == "top":
            if keyword in TOP_STATEMENTS and ended:
                continue
            if keyword == "UNITS" and len(words) == 1:
                state = "units"
            elif keyword == "PROPERTYDEFINITIONS" and len(words) == 1:
                state = "propertydefinitions"
            elif keyword == "MACRO" and len(words) == 2:
                macro = Macro(words[1], number)
                if macro.name in macros:
                    raise garbled(number, line, f"MACRO {macro.name} given twice")
                macros[macro.name] = macro
                state = "macro"
            elif keyword == "END" and words[1:] == ["LIBRARY"]:
                state = "done"
            else:
                raise garbled(number, line, "not a LEF statement")

        elif state in ("units", "propertydefinitions"):
            closing = "UNITS" if state == "units" else "PROPERTYDEFINITIONS"
            if keyword == "END" and words[1:] == [closing]:
                state = "top"
            elif not ended:
                raise garbled(number, line, "statement without ';'")

        elif state == "macro":
            if keyword in MACRO_STATEMENTS and ended:
                if keyword == "ORIGIN":
                    macro.origin = _numbers(body, 2, lambda reason: garbled(number, line, reason))
                elif keyword == "FOREIGN" and len(body) > 1:
                    if len(body) not in (3, 4):
                        raise garbled(number, line, "FOREIGN is not 'FOREIGN name [x y [orient]] ;'")
                    x, y = _numbers(body[1:3], 2, lambda reason: garbled(number, line, reason))
                    macro.foreign = (x, y, body[3].upper() if len(body) == 4 else "N")
                elif keyword == "SIZE":
                    if len(body) != 3 or body[1].upper() != "BY":
                        raise garbled(number, line, "SIZE is not 'SIZE w BY h ;'")
                    macro.size = _numbers([body[0], body[2]], 2,
                                          lambda reason: garbled(number, line, reason))
            elif keyword == "PIN" and len(words) == 2:
                if words[1] in macro.pins:
                    raise garbled(number, line, f"PIN {words[1]} given twice")
                pin = Pin(words[1], number)
                macro.pins[pin.name] = pin
                state = "pin"
            elif keyword == "OBS" and len(words) == 1:
                state = "obs"
                layer = None
            elif keyword == "END" and words[1:] == [macro.name]:
                state = "top"
                macro = None
            else:
                raise garbled(number, line, "not a MACRO statement")

        elif state == "pin":
            if (keyword in PIN_STATEMENTS or keyword.startswith("ANTENNA")) and ended:
                if keyword == "DIRECTION" and body:
                    pin.direction = body[0].upper()
                elif keyword == "USE" and body:
                    pin.use = body[0].upper()
            elif keyword == "PORT" and len(words) == 1:
                state = "port"
                layer = None
            elif keyword == "END" and words[1:] == [pin.name]:
                state = "macro"
                pin = None
            else:
                raise garbled(number, line, "not a PIN statement")

        elif state in ("port", "obs"):
            if keyword == "END" and len(words) == 1:
                state = "pin" if state == "port" else "macro"
            elif keyword in GEOMETRY_STATEMENTS and ended:
                if keyword == "LAYER":
                    if not body:
                        raise garbled(number, line, "LAYER without a name")
                    layer = body[0]
                elif keyword in ("RECT", "POLYGON", "PATH") and layer is None:
                    raise garbled(number, line, f"{keyword} before any LAYER")
                elif keyword == "RECT" and state == "port":
                    x1, y1, x2, y2 = _numbers(body, 4, lambda reason: garbled(number, line, reason))
                    pin.rects.append(Rect(layer, min(x1, x2), min(y1, y2),
                                          max(x1, x2), max(y1, y2), number))
                elif keyword == "RECT":
                    x1, y1, x2, y2 = _numbers(body, 4, lambda reason: garbled(number, line, reason))
                    macro.obstructions.append(Rect(layer, min(x1, x2), min(y1, y2),
                                                   max(x1, x2), max(y1, y2), number))
                elif keyword == "POLYGON" and state == "port":
                    pin.polygon_lines.append(number)
            else:
                raise garbled(number, line, f"not a {state.upper()} statement")

        else:
            raise garbled(number, line, "text after END LIBRARY")

    if state not in ("top", "done"):
        open_item = f"PIN {pin.name}" if pin else f"MACRO {macro.name}" if macro else state.upper()
        raise MatchsliceError(f"{path}: the LEF ends inside {open_item}")
    return macros


def expected_pins(cell: CellSlice) -> list[str]:
    names = []
    for port in cell.ports:
        if port in cell.spines:
            names.append(port)
        else:
            names.extend(f"{port}[{bit}]" for bit in range(cell.bits))
    return names + list(POWER_PINS)


def check(macro: Macro, cell: CellSlice, template: spec.Slice,
          lef_path="LEF") -> tuple[list[str], list[str]]:
    """Report lines, one a pin, and failures; raises MatchsliceError where the check cannot run."""
    where = f"{lef_path}: MACRO {macro.name}"
    errors = []
    if macro.size is None:
        errors.append(f"{where}: no SIZE")
    for name in expected_pins(cell):
        if name not in macro.pins:
            errors.append(f"{where}: no PIN section for {name}, a port of cell {cell.name}")
    for pin in macro.pins.values():
        for rect in pin.rects:
            if rect.layer not in LEF_LAYERS:
                errors.append(f"{lef_path}:{rect.line}: PIN {pin.name}: unknown layer {rect.layer}")
    if errors:
        raise MatchsliceError("\n".join(errors))

    failures = []
    report = []
    width, height = macro.size
    left, bottom = macro.origin
    vertical = template.vertical_track_pitch_um
    width_tracks = round(width / vertical)
    layer = template.signal_pin_layer
    margin = template.spine_end_margin_um

    # slice outline
    if abs(width - width_tracks * vertical) > TRACK_TOLERANCE_UM:
        failures.append(f"{where}: width {width:.3f} um is not a whole number of "
                        f"{vertical} um vertical tracks")
    slice_height = cell.bits * template.bit_pitch_um
    if abs(height - slice_height) > TRACK_TOLERANCE_UM:
        failures.append(f"{where}: height {height:.3f} um is not {cell.bits} bits of "
                        f"{template.bit_pitch_um} um")
    for name, track in cell.spines.items():
        if track >= width_tracks:
            failures.append(f"{where}: spine {name} on track {track}, beyond the "
                            f"{width_tracks} tracks of the slice")
    reserved = {track: name for name, track in cell.spines.items()}
    known = set(expected_pins(cell)) | set(cell.spines)
    stubs = []

    # pins
    for pin in macro.pins.values():
        at = f"{lef_path}:{pin.line}: PIN {pin.name}"
        power = pin.name in POWER_PINS
        if pin.name not in known:
            failures.append(f"{at}: not a port of cell {cell.name}")
        for number in pin.polygon_lines:
            failures.append(f"{lef_path}:{number}: PIN {pin.name}: a polygon, pins are rectangles")
        on_layer = [rect for rect in pin.rects if rect.layer == layer]
        if not on_layer:
            failures.append(f"{at}: no rectangle on {layer}")
        if not power:
            for rect in pin.rects:
                if rect.layer != layer:
                    failures.append(f"{lef_path}:{rect.line}: PIN {pin.name}: rectangle on "
                                    f"{rect.layer}, signal pins are on {layer}")
        bit = _bus_bit(pin.name, cell)
        placed = []
        for rect in on_layer:
            rect_at = f"{lef_path}:{rect.line}: PIN {pin.name}"
            x = (rect.x1 + rect.x2) / 2 + left
            y1, y2 = rect.y1 + bottom, rect.y2 + bottom
            track, offset = template.nearest_vertical_track(x)
            length = y2 - y1
            placed.append(f"track {track} x {x:.3f} y {y1:.3f} to {y2:.3f} length {length:.3f}")
            if abs(offset) > TRACK_TOLERANCE_UM + 1e-9:
                failures.append(f"{rect_at}: centre x {x:.3f} um is {offset:+.3f} um off track "
                                f"{track} at {template.vertical_track_x(track):.3f} um")
            if not 0 <= track < width_tracks:
                failures.append(f"{rect_at}: track {track} is outside the slice")
            if pin.name in cell.spines:
                if track != cell.spines[pin.name]:
                    failures.append(f"{rect_at}: on track {track}, spine {pin.name} is reserved "
                                    f"track {cell.spines[pin.name]}")
            elif track in reserved:
                failures.append(f"{rect_at}: on track {track}, reserved for spine "
                                f"{reserved[track]}")
            if power:
                strap = rect.x2 - rect.x1
                if strap < template.supply_strap_width_um - 1e-9:
                    failures.append(f"{rect_at}: strap {strap:.3f} um wide, under the supply strap width "
                                    f"{template.supply_strap_width_um} um")
                continue
            if rect.x2 - rect.x1 < template.least_pin_width_um - 1e-9:
                failures.append(f"{rect_at}: {rect.x2 - rect.x1:.3f} um wide, under the least pin width "
                                f"{template.least_pin_width_um} um")
            sites = template.via2_sites(y1, y2)
            if not sites:
                failures.append(f"{rect_at}: y {y1:.3f} to {y2:.3f} um holds no via2 on a met3 track "
                                f"({template.met3_first_track_um} um and every {template.met3_track_pitch_um} um "
                                f"from the slice's bottom edge, {pins.via2_site_margin()} um inside each end)")
            stubs.append((pin.name, rect, x, sites))
            if length < template.least_pin_length_um - 1e-9:
                failures.append(f"{rect_at}: {length:.3f} um long, under the least pin length "
                                f"{template.least_pin_length_um} um")
            if y1 < margin - 1e-9 or y2 > height - margin + 1e-9:
                failures.append(f"{rect_at}: y {y1:.3f} to {y2:.3f} um comes within "
                                f"{margin} um of the slice's bottom or top edge")
            if bit is not None:
                row_bottom = bit * template.bit_pitch_um
                row_top = row_bottom + template.bit_pitch_um
                if y1 < row_bottom - 1e-9 or y2 > row_top + 1e-9:
                    failures.append(f"{rect_at}: y {y1:.3f} to {y2:.3f} um leaves bit row {bit} "
                                    f"({row_bottom:.3f} to {row_top:.3f} um)")
        report.append(f"{pin.name} {layer} " + "; ".join(placed))
    failures.extend(_shared_sites(stubs, lef_path))
    return report, failures


def _shared_sites(stubs, lef_path) -> list[str]:
    """Failures where pins too close for two met3 pads cannot each take via2 on a
    met3 track of its own; raises MatchsliceError where the search gives up."""
    near = {index: set() for index in range(len(stubs))}
    for first, (_, _, x, sites) in enumerate(stubs):
        for second in range(first + 1, len(stubs)):
            _, _, other_x, other_sites = stubs[second]
            if abs(x - other_x) < pins.via2_clearance() - 1e-9 and set(sites) & set(other_sites):
                near[first].add(second)
                near[second].add(first)

    failures = []
    seen = set()
    trials = [0]
    for start in range(len(stubs)):
        if start in seen or not near[start]:
            continue
        group, todo = [], [start]
        while todo:
            index = todo.pop()
            if index not in seen:
                seen.add(index)
                group.append(index)
                todo.extend(near[index])
        group.sort()
        if _assign(group, near, stubs, {}, trials) is None:
            names = ", ".join(f"{stubs[index][0]} (line {stubs[index][1].line})" for index in group)
            failures.append(f"{lef_path}: pins {names} cannot each take via2 on a met3 track of its own, "
                            f"their met3 pads would be under {rules.MET3_SPACING.name} apart")
    return failures


def _assign(group, near, stubs, chosen, trials):
    if len(chosen) == len(group):
        return chosen
    index = group[len(chosen)]
    for site in stubs[index][3]:
        trials[0] += 1
        if trials[0] > SITE_SEARCH_LIMIT:
            raise MatchsliceError(f"via2 site search gave up after {SITE_SEARCH_LIMIT} trials at PIN {stubs[index][0]}")
        if all(chosen.get(other) != site for other in near[index]):
            found = _assign(group, near, stubs, {**chosen, index: site}, trials)
            if found is not None:
                return found
    return None


def check_files(lef_path, cell_toml_path, spec_path=None) -> tuple[list[str], list[str]]:
    template = spec.load(spec_path)
    cell = read_cell_slice(cell_toml_path)
    macros = read_lef(lef_path)
    if cell.name not in macros:
        raise MatchsliceError(f"{lef_path}: no MACRO {cell.name}, the slice of {cell_toml_path}")
    return check(macros[cell.name], cell, template, lef_path)


def main(argv=None) -> int:
    return command(check_files, "matchslice.checks.tracks", ("LEF", "CELL_TOML"), argv)


def _numbers(words, count, error):
    if len(words) != count:
        raise error(f"expected {count} numbers, found {len(words)}")
    try:
        return tuple(float(word) for word in words)
    except ValueError:
        raise error(f"{' '.join(words)!r} are not numbers") from None


def _bus_bit(name: str, cell: CellSlice) -> int | None:
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match and match.group(1) in cell.ports and match.group(1) not in cell.spines:
        return int(match.group(2))
    return None


if __name__ == "__main__":
    sys.exit(main())
