import sys
from pathlib import Path

import klayout.db as db

from matchslice import MatchsliceError
from matchslice.checks.tracks import Macro, read_lef

# drawing purpose of each routing layer that a LEF abstract may carry
METAL_LAYERS = {
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
}


def read_gds(path, cell_name) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise MatchsliceError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchsliceError(f"{path}: cannot read the GDS ({error})") from None
    if not layout.has_cell(cell_name):
        raise MatchsliceError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def uncovered(layout: db.Layout, cell: db.Cell, macro: Macro) -> dict[str, db.Region]:
    """Drawn metal of CELL under no PIN or OBS rectangle of MACRO on its layer, a region a layer.
    LEF geometry is in the GDS cell's frame whatever the ORIGIN, as long as FOREIGN gives no offset."""
    # refuse a foreign offset rather than apply it untested, since Magic writes none
    if macro.foreign != (0.0, 0.0, "N"):
        x, y, orient = macro.foreign
        raise MatchsliceError(f"MACRO {macro.name} places its FOREIGN cell at {x} {y} {orient}; "
                              "only a foreign cell at 0 0 N is compared")

    cover: dict[str, db.Region] = {layer: db.Region() for layer in METAL_LAYERS}
    rects = [rect for pin in macro.pins.values() for rect in pin.rects] + macro.obstructions
    for rect in rects:
        if rect.layer in cover:
            cover[rect.layer].insert(db.DBox(rect.x1, rect.y1, rect.x2, rect.y2).to_itype(layout.dbu))

    result = {}
    for layer, (number, purpose) in METAL_LAYERS.items():
        index = layout.find_layer(number, purpose)
        drawn = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        result[layer] = (drawn - cover[layer]).merged()
    return result


def check_files(gds, lef) -> tuple[list[str], list[str]]:
    macros = read_lef(lef)
    if not macros:
        raise MatchsliceError(f"{lef}: no MACRO")

    report, failures = [], []
    for name, macro in macros.items():
        layout, cell = read_gds(gds, name)
        found = []
        for layer, region in uncovered(layout, cell, macro).items():
            for polygon in region.each():
                box = polygon.to_dtype(layout.dbu).bbox()
                found.append(f"{name}: {layer} at {box.left:.3f} {box.bottom:.3f} {box.right:.3f} "
                             f"{box.top:.3f} is under no PIN or OBS")
            if not region.is_empty():
                found.append(f"{name}: {region.area() * layout.dbu ** 2:.4f} um2 of {layer} uncovered")
        failures += found
        if not found:
            report.append(f"{name}: all drawn metal lies under a PIN or OBS")
    return report, failures


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != 2:
        print("usage: python -m matchslice.checks.cover GDS LEF", file=sys.stderr)
        return 1
    try:
        report, failures = check_files(*arguments)
    except MatchsliceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if failures:
        for failure in failures:
            print(f"fail: {failure}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
