import argparse
import time
from pathlib import Path

from . import BUILD, MatchsliceError
from . import cells, magic, place, route, tile


def template():
    from . import spec
    return spec.template(spec.load())


def cell_record(name, folder=cells.CELLS):
    return cells.read_cell(Path(folder) / name / "cell.toml")


def check_spines(name, devices, section, layout_template):
    """A spine names a net of the leaf and stands clear of the left tap's supply strap pins."""
    nets = {net for device in devices for net in device.terminals.values()}
    straps = dict(zip(("VSS", "VDD"), (round(layout_template.track_number(x - layout_template.tap_width))
                                       for x in tile.strap_columns(layout_template))))
    for net, track in section.spines.items():
        if net not in nets:
            raise MatchsliceError(f"spine {net} names no net of the leaf {name}")
        for strap, strap_track in straps.items():
            if track == strap_track:
                raise MatchsliceError(f"spine {net} on track {track} holds the {strap} strap pin of the left tap")


def build(name, devices, cell, layout_template, directory):
    ports, section = cell.ports, cell.slice
    check_spines(name, devices, section, layout_template)
    placement = place.place(name, devices, list(ports), layout_template)
    drawn = route.draw(placement, layout_template, section.spines)
    directions = {port: ports[port] for port in section.ports}
    spines = {net: "clock" if cell.flop and net == cell.flop.clock else "signal" for net in section.spines}
    top, width, height = tile.slice_layout(
        section.name, name, drawn, layout_template, section.bits, directions, spines,
    )
    layouts = [tile.tap(layout_template), drawn.layout, top]
    if section.array:
        layouts.append(tile.array_layout(
            section.array, section.name, drawn, layout_template, section.bits,
            directions, width, height, spines,
        ))
    magic.write(layouts, directory)
    return drawn, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="matchslice retarget")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default=str(BUILD / "mag"))
    parser.add_argument("--folder", default=str(cells.CELLS), help="folder of the cells' records")
    parser.add_argument("--sources", default=str(BUILD / "source"), help="folder of the source records")
    args = parser.parse_args(argv)

    from . import source
    folder = Path(args.folder)
    names = args.cells or sorted(p.parent.name for p in folder.glob("*/cell.toml"))
    for name in names:
        start = time.monotonic()
        devices = source.read(name, folder, Path(args.sources)).devices
        record = cell_record(name, folder)
        try:
            drawn, width, height = build(name, devices, record, template(), Path(args.out))
        except MatchsliceError as error:
            raise MatchsliceError(f"{record.path}: {error}") from None
        print(f"{name}: {len(drawn.layout.rects)} shapes, leaf {drawn.width:.2f} um, "
              f"slice {width:.2f} x {height:.2f} um, {len(drawn.jumpers)} jumpers, "
              f"{time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
