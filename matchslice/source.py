import importlib.util
import json
import time
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, MatchsliceError, write_atomic
from .cdl import read_cdl
from .cells import CELLS

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
MIN_NFET_W = 0.42
MIN_L = 0.15
TOLERANCE = 1e-6

# flexcell names the supplies in lower case, the CDL in upper case
SUPPLIES = {"vdd": "VDD", "vss": "VSS"}
TERMINALS = ("sd1", "gate", "sd2", "bulk")
PORTS = {"sd1": "sourcedrain1", "gate": "gate", "sd2": "sourcedrain2", "bulk": "bulk"}
ROWS = {"nfet_01v8": "n", "pfet_01v8": "p"}

# a probe this far outside a channel edge lands on the diffusion beside it
PROBE = 0.005


@dataclass(frozen=True)
class Device:
    name: str
    row: str
    model: str
    w: float
    l: float
    x: float
    terminals: dict[str, str]


@dataclass(frozen=True)
class Source:
    cell: str
    source_cell: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]


def source_names(folder: Path = CELLS) -> list[str]:
    return sorted(path.parent.name for path in Path(folder).glob("*/source.py"))


def _load_module(name: str, folder: Path):
    path = Path(folder) / name / "source.py"
    if not path.is_file():
        raise MatchsliceError(f"{path}: cell {name} has no source")
    spec = importlib.util.spec_from_file_location(f"matchslice_source_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "build"):
        raise MatchsliceError(f"{path}: no build(fab) function")
    return module


def load_source(name: str, folder: Path = CELLS):
    """Another cell's source module, for a source that builds on its columns."""
    return _load_module(name, folder)


def factory():
    """One StdCellFactory for every source of a run, so the kit is imported once."""
    from pdkmaster.design import library
    from c4m.pdk.sky130 import StdCellFactory, stdcellcanvas, tech

    lib = library.RoutingGaugeLibrary(
        name="matchslice_sources", tech=tech, routinggauge=stdcellcanvas.routinggauge,
    )
    return StdCellFactory(lib=lib, name_suffix="_src")


def _netlister():
    from pdkmaster.io.spice import SpiceNetlistFactory, SpicePrimsParamSpec
    from c4m.pdk.sky130 import tech

    # the kit's subcircuit names, so netgen matches them with Magic's extraction
    params = SpicePrimsParamSpec()
    for prim in ("nfet_01v8", "pfet_01v8"):
        params.add_device_params(
            prim=tech.primitives[prim], model=f"sky130_fd_pr__{prim}", is_subcircuit=True,
        )
    return SpiceNetlistFactory(params=params)


def _rects(layout, mask):
    """(net name, left, bottom, right, top) of every rectangle on a mask."""
    found = []
    for sublayout in layout._sublayouts:
        net = getattr(sublayout, "net", None)
        for shape in getattr(sublayout, "shapes", ()):
            if shape.mask != mask:
                continue
            for part in shape.shape.pointsshapes:
                box = part.bounds
                found.append((net.name if net is not None else None,
                              box.left, box.bottom, box.right, box.top))
    return found


def _inside(point, rect):
    x, y = point
    return rect[1] <= x <= rect[3] and rect[2] <= y <= rect[4]


def channels(cell) -> list[dict]:
    """Transistor channels of the placed layout: poly over diffusion, with the
    gate net from the poly, the row from the n well and the diffusion nets on
    either side. PDKMaster puts a channel's own diffusion on the bulk net, so
    the probes look just outside it."""
    from c4m.pdk.sky130 import tech

    layout = cell.layout
    poly = _rects(layout, tech.primitives["poly"].mask)
    diffusion = _rects(layout, tech.primitives["difftap"].mask)
    wells = _rects(layout, tech.primitives["nwm"].mask)

    # overlaps, merged where they touch
    overlaps = []
    for gate, *gate_box in poly:
        for _, *box in diffusion:
            left, bottom = max(gate_box[0], box[0]), max(gate_box[1], box[1])
            right, top = min(gate_box[2], box[2]), min(gate_box[3], box[3])
            if right - left > TOLERANCE and top - bottom > TOLERANCE:
                overlaps.append([gate, left, bottom, right, top])
    merged = []
    for overlap in sorted(overlaps, key=lambda item: (item[1], item[2])):
        for known in merged:
            apart = (overlap[1] > known[3] + TOLERANCE or known[1] > overlap[3] + TOLERANCE
                     or overlap[2] > known[4] + TOLERANCE or known[2] > overlap[4] + TOLERANCE)
            if not apart:
                if known[0] != overlap[0]:
                    raise MatchsliceError(
                        f"{cell.name}: poly of {known[0]} and {overlap[0]} overlap one diffusion "
                        f"at x {overlap[1]:.3f} um"
                    )
                known[1:] = [min(known[1], overlap[1]), min(known[2], overlap[2]),
                             max(known[3], overlap[3]), max(known[4], overlap[4])]
                break
        else:
            merged.append(overlap)

    found = []
    for gate, left, bottom, right, top in merged:
        middle = ((left + right) / 2, (bottom + top) / 2)
        sides = []
        for x in (left - PROBE, right + PROBE):
            nets = {net for net, *box in diffusion
                    if _inside((x, middle[1]), (net, *box))
                    and not (box[0] < right - TOLERANCE and box[2] > left + TOLERANCE)}
            if len(nets) != 1:
                raise MatchsliceError(
                    f"{cell.name}: the gate of {gate} at x {middle[0]:.3f} um has "
                    f"{'no diffusion' if not nets else 'diffusion of ' + ' and '.join(sorted(map(str, nets)))}"
                    f" at x {x:.3f} um"
                )
            sides.append(nets.pop())
        row = "p" if any(_inside(middle, (net, *box)) for net, *box in wells) else "n"
        found.append({"gate": gate, "row": row, "x": round(middle[0], 4), "sides": sides})
    return found


def _record(name: str, cell) -> dict:
    circuit = cell.circuit

    lookup = {}
    for net in circuit.nets:
        for port in net.childports:
            lookup[port] = SUPPLIES.get(net.name, net.name)

    def signature(row, gate, sides):
        return row, SUPPLIES.get(gate, gate), tuple(sorted(SUPPLIES.get(net, net) for net in sides))

    # channels and instances meet on row, gate net and diffusion nets
    drawn: dict[tuple, list[dict]] = {}
    for channel in channels(cell):
        drawn.setdefault(signature(channel["row"], channel["gate"], channel["sides"]), []).append(channel)
    wanted: dict[tuple, list] = {}
    for instance in circuit.instances:
        row = ROWS.get(getattr(getattr(instance, "prim", None), "name", None))
        if row is None:
            raise MatchsliceError(f"{cell.name}: instance {instance.name} is not an nfet_01v8 or pfet_01v8")
        terminals = {key: lookup[instance.ports[PORTS[key]]] for key in TERMINALS}
        key = signature(row, terminals["gate"], (terminals["sd1"], terminals["sd2"]))
        wanted.setdefault(key, []).append((instance, terminals))

    problems = []
    for key in sorted(set(drawn) | set(wanted)):
        row, gate, sides = key
        have, need = drawn.get(key, []), wanted.get(key, [])
        if len(have) != len(need):
            names = " ".join(instance.name for instance, _ in need) or "no device"
            problems.append(
                f"{len(have)} {row} channels with gate {gate} between {' and '.join(sides)} in the layout, "
                f"{len(need)} in the circuit ({names})"
            )
    if problems:
        raise MatchsliceError(f"{cell.name}: layout and circuit differ:\n  " + "\n  ".join(problems))

    devices = []
    for key, items in wanted.items():
        placed = sorted(drawn[key], key=lambda channel: channel["x"])
        alike = [instance.name for instance, _ in items] if len(items) > 1 else []
        for (instance, terminals), channel in zip(items, placed):
            device = {
                "name": instance.name,
                "row": key[0],
                "model": f"sky130_fd_pr__{instance.prim.name}",
                "x": channel["x"],
                "w": round(instance.params["w"], 4),
                "l": round(instance.params["l"], 4),
                "terminals": terminals,
            }
            if alike:
                device["alike"] = alike
            devices.append(device)
    devices.sort(key=lambda device: (device["x"], device["row"]))

    return {
        "cell": name,
        "source_cell": cell.name,
        "ports": [SUPPLIES.get(port.name, port.name) for port in circuit.ports],
        "devices": devices,
    }


def build(name: str, folder: Path = CELLS, out: Path = BUILD / "source", fab=None) -> dict:
    import pya
    from pdkmaster.io.klayout import export2db
    from c4m.pdk.sky130 import gds_layers

    module = _load_module(name, folder)
    cell = module.build(fab or factory())
    if cell.name != f"{name}_src":
        raise MatchsliceError(f"{Path(folder) / name / 'source.py'}: source cell is {cell.name}, not {name}_src")

    record = _record(name, cell)
    netlist = _netlister().export_circuit(cell.circuit)
    layout = export2db(cell, gds_layers=gds_layers, add_pin_label=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"

    out = Path(out)
    write_atomic(out / f"{name}.gds", lambda path: layout.write(str(path), options))
    write_atomic(out / f"{name}.spice", lambda path: path.write_text(netlist))
    write_atomic(
        out / f"{name}.json",
        lambda path: path.write_text(json.dumps(record, indent=2) + "\n"),
    )
    return record


def _field(record: dict, key: str, where: str):
    if key not in record:
        raise MatchsliceError(f"{where}: key '{key}' missing")
    return record[key]


def load(name: str, json_path: Path, cdl_path: Path) -> Source:
    json_path, cdl_path = Path(json_path), Path(cdl_path)
    if not json_path.is_file():
        raise MatchsliceError(f"{json_path}: source record missing, run `python -m matchslice source {name}`")
    try:
        record = json.loads(json_path.read_text())
    except json.JSONDecodeError as error:
        raise MatchsliceError(f"{json_path}:{error.lineno}: not JSON ({error.msg})") from None

    subcircuits = read_cdl(cdl_path)
    if name not in subcircuits:
        raise MatchsliceError(f"{cdl_path}: no subcircuit {name}")
    subcircuit = subcircuits[name]

    if _field(record, "cell", str(json_path)) != name:
        raise MatchsliceError(f"{json_path}: key 'cell' is {record['cell']}, not {name}")

    differences: list[str] = []
    source_devices: dict[str, dict] = {}
    for index, device in enumerate(_field(record, "devices", str(json_path))):
        where = f"{json_path}: devices[{index}]"
        for key in ("name", "row", "x", "terminals"):
            _field(device, key, where)
        for key in TERMINALS:
            _field(device["terminals"], key, f"{where} terminals")
        if device["row"] not in ("n", "p"):
            raise MatchsliceError(f"{where}: row '{device['row']}' is neither n nor p")
        if device["name"] in source_devices:
            raise MatchsliceError(f"{where}: device {device['name']} appears twice")
        source_devices[device["name"]] = device

    ports = _field(record, "ports", str(json_path))
    if sorted(ports) != sorted(subcircuit.ports):
        differences.append(f"ports differ: source {' '.join(ports)}, CDL {' '.join(subcircuit.ports)}")

    cdl_devices = {instance.device: instance for instance in subcircuit.instances}
    for missing in sorted(set(cdl_devices) - set(source_devices)):
        differences.append(f"device {missing} is in the CDL but not in the source")
    for missing in sorted(set(source_devices) - set(cdl_devices)):
        differences.append(f"device {missing} is in the source but not in the CDL")

    devices = []
    for device_name in sorted(set(cdl_devices) & set(source_devices)):
        instance = cdl_devices[device_name]
        device = source_devices[device_name]
        where = f"device {device_name} ({instance.file}:{instance.line})"

        if len(instance.nets) != 4:
            differences.append(f"{where}: {len(instance.nets)} nets in the CDL, a MOS has four")
            continue
        drain, gate, source, bulk = instance.nets
        terminals = device["terminals"]

        polarity = MODELS.get(instance.model)
        if polarity is None:
            differences.append(f"{where}: model {instance.model} is not one of {', '.join(MODELS)}")
        elif polarity != device["row"]:
            differences.append(
                f"{where}: polarity differs, source {device['row']}fet, CDL {instance.model}"
            )
        if instance.w is None or instance.l is None:
            differences.append(f"{where}: w= or l= missing in the CDL")
            continue
        if polarity == "n" and instance.w < MIN_NFET_W - TOLERANCE:
            differences.append(f"{where}: nfet w {instance.w} is under {MIN_NFET_W} um")
        if instance.l < MIN_L - TOLERANCE:
            differences.append(f"{where}: l {instance.l} is under {MIN_L} um")

        if terminals["gate"] != gate:
            differences.append(f"{where}: gate is {terminals['gate']} in the source, {gate} in the CDL")
        if sorted((terminals["sd1"], terminals["sd2"])) != sorted((drain, source)):
            differences.append(
                f"{where}: source and drain are {terminals['sd1']} {terminals['sd2']} in the source,"
                f" {drain} {source} in the CDL"
            )
        if terminals["bulk"] != bulk:
            differences.append(f"{where}: bulk is {terminals['bulk']} in the source, {bulk} in the CDL")

        devices.append(Device(
            name=device_name, row=device["row"], model=instance.model,
            w=instance.w, l=instance.l, x=float(device["x"]),
            terminals=dict(terminals),
        ))

    # devices that the layout cannot tell apart must be sized alike
    sizes = {device.name: (device.model, device.w, device.l) for device in devices}
    for device_name, device in source_devices.items():
        for other in device.get("alike", ()):
            if device_name < other and {device_name, other} <= set(sizes) and sizes[device_name] != sizes[other]:
                differences.append(
                    f"devices {device_name} and {other} cannot be told apart in the source, "
                    f"but the CDL sizes them differently"
                )

    if differences:
        raise MatchsliceError(
            f"{json_path} does not match {cdl_path}:\n  " + "\n  ".join(differences)
        )

    devices.sort(key=lambda device: (device.x, device.row))
    return Source(
        cell=name, source_cell=_field(record, "source_cell", str(json_path)),
        ports=tuple(subcircuit.ports), devices=tuple(devices),
    )


def read(name: str, folder: Path = CELLS, built: Path = BUILD / "source") -> Source:
    return load(name, Path(built) / f"{name}.json", Path(folder) / name / f"{name}.cdl")


def main(args) -> int:
    folders = [Path(folder) for folder in (args.folder or [CELLS])]
    found = {name: folder for folder in reversed(folders) for name in source_names(folder)}
    names = args.names or sorted(found)
    if not names:
        raise MatchsliceError(f"{', '.join(map(str, folders))}: no cell has a source.py")
    unknown = [name for name in names if name not in found]
    if unknown:
        raise MatchsliceError(f"{', '.join(map(str, folders))}: no source.py for {', '.join(unknown)}")
    start = time.monotonic()
    fab = factory()
    print(f"kit imported in {time.monotonic() - start:.1f} s")
    for name in names:
        start = time.monotonic()
        record = build(name, found[name], fab=fab)
        elapsed = time.monotonic() - start
        print(
            f"{name}: {len(record['devices'])} devices in {record['source_cell']},"
            f" wrote build/source/{name}.gds .spice .json in {elapsed:.1f} s"
        )
    return 0
