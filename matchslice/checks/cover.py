import sys
from pathlib import Path

import klayout.db as db

from matchslice import MatchsliceError
from matchslice.checks import command
from matchslice.checks.tracks import Macro, Rect, read_lef

# drawing purpose of each routing layer that a LEF abstract may carry
METAL_LAYERS = {
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
}


def read_gds(path) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise MatchsliceError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchsliceError(f"{path}: cannot read the GDS ({error})") from None
    return layout


def region(rects: list[Rect], dbu: float) -> db.Region:
    result = db.Region()
    for rect in rects:
        result.insert(db.DBox(rect.x1, rect.y1, rect.x2, rect.y2).to_itype(dbu))
    return result.merged()


def uncovered(layout: db.Layout, cell: db.Cell, macro: Macro) -> dict[str, db.Region]:
    """Drawn metal of CELL under no PIN or OBS rectangle of MACRO on its layer, a region a layer.
    LEF geometry is in the GDS cell's frame whatever the ORIGIN, as long as FOREIGN gives no offset."""
    # refuse a foreign offset rather than apply it untested, since Magic writes none
    if macro.foreign != (0.0, 0.0, "N"):
        x, y, orient = macro.foreign
        raise MatchsliceError(f"MACRO {macro.name} places its FOREIGN cell at {x} {y} {orient}; "
                              "only a foreign cell at 0 0 N is compared")

    rects = [rect for pin in macro.pins.values() for rect in pin.rects] + macro.obstructions
    result = {}
    for layer, (number, purpose) in METAL_LAYERS.items():
        index = layout.find_layer(number, purpose)
        drawn = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        cover = region([rect for rect in rects if rect.layer == layer], layout.dbu)
        result[layer] = (drawn - cover).merged()
    return result


def check_files(gds, lef) -> tuple[list[str], list[str]]:
    macros = read_lef(lef)
    if not macros:
        raise MatchsliceError(f"{lef}: no MACRO")

    layout = read_gds(gds)
    report, failures = [], []
    for name, macro in macros.items():
        if not layout.has_cell(name):
            raise MatchsliceError(f"{gds}: no cell {name}")
        found = []
        for layer, left in uncovered(layout, layout.cell(name), macro).items():
            for polygon in left.each():
                box = polygon.to_dtype(layout.dbu).bbox()
                found.append(f"{name}: {layer} at {box.left:.3f} {box.bottom:.3f} {box.right:.3f} "
                             f"{box.top:.3f} is under no PIN or OBS")
            if not left.is_empty():
                found.append(f"{name}: {left.area() * layout.dbu ** 2:.4f} um2 of {layer} uncovered")
        failures += found
        if not found:
            report.append(f"{name}: all drawn metal lies under a PIN or OBS")
    return report, failures


def main(argv=None) -> int:
    return command(check_files, "matchslice.checks.cover", ("GDS", "LEF"), argv)


if __name__ == "__main__":
    sys.exit(main())
