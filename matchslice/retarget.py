import argparse
import tomllib
from pathlib import Path

from . import BUILD, ROOT, MatchsliceError
from . import magic, place, route, tile
from .checks.tracks import read_cell_slice


def template():
    from . import spec
    return spec.template(spec.load())


def cell_record(name):
    """The cell's ports with their directions, and its [slice] table as the
    pin track check reads it."""
    path = ROOT / "cells" / name / "cell.toml"
    section = read_cell_slice(path)
    with open(path, "rb") as handle:
        ports = tomllib.load(handle).get("ports")
    if not isinstance(ports, dict):
        raise MatchsliceError(f"{path}: key ports: no [ports] table")
    missing = [port for port in section.ports if port not in ports]
    if missing:
        raise MatchsliceError(f"{path}: key slice.ports: {', '.join(missing)} not in [ports]")
    return ports, section


def build(name, devices, record, layout_template, directory):
    ports, section = record
    placement = place.place(name, devices, list(ports), layout_template)
    drawn = route.draw(placement, layout_template)
    directions = {port: ports[port] for port in section.ports}
    top, width, height = tile.slice_layout(
        section.name, name, drawn, layout_template, section.bits, directions,
    )
    cells = [tile.tap(layout_template), drawn.layout, top]
    if section.array:
        cells.append(tile.array_layout(
            section.array, section.name, drawn, layout_template, section.bits,
            directions, width, height,
        ))
    magic.write(cells, directory)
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
