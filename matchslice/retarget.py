import argparse
from pathlib import Path

from . import BUILD, ROOT
from . import cells, magic, place, route, tile


def template():
    from . import spec
    return spec.template(spec.load())


def cell_record(name):
    return cells.read_cell(cells.CELLS / name / "cell.toml")


def build(name, devices, cell, layout_template, directory):
    ports, section = cell.ports, cell.slice
    placement = place.place(name, devices, list(ports), layout_template)
    drawn = route.draw(placement, layout_template)
    directions = {port: ports[port] for port in section.ports}
    top, width, height = tile.slice_layout(
        section.name, name, drawn, layout_template, section.bits, directions,
    )
    layouts = [tile.tap(layout_template), drawn.layout, top]
    if section.array:
        layouts.append(tile.array_layout(
            section.array, section.name, drawn, layout_template, section.bits,
            directions, width, height,
        ))
    magic.write(layouts, directory)
    return drawn, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="matchslice retarget")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default=str(BUILD / "mag"))
    args = parser.parse_args(argv)

    from . import source
    names = args.cells or sorted(p.parent.name for p in (ROOT / "cells").glob("*/cell.toml"))
    for name in names:
        devices = source.read(name).devices
        drawn, width, height = build(name, devices, cell_record(name), template(), Path(args.out))
        print(f"{name}: {len(drawn.layout.rects)} shapes, leaf {drawn.width:.2f} um, "
              f"slice {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
