import importlib.util
import json
import time
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, MatchsliceError, write_atomic
from .cdl import read_cdl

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


@dataclass(frozen=True)
class Device:
    name: str
    row: str
    model: str
    w: float
    l: float
    x: float
    column: int
    terminals: dict[str, str]


@dataclass(frozen=True)
class Source:
    cell: str
    source_cell: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]


def source_names(root: Path = ROOT) -> list[str]:
    return sorted(path.parent.name for path in (root / "cells").glob("*/source.py"))


def _load_module(name: str, root: Path):
    path = root / "cells" / name / "source.py"
    if not path.is_file():
        raise MatchsliceError(f"{path}: cell {name} has no source")
    spec = importlib.util.spec_from_file_location(f"matchslice_source_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "build"):
        raise MatchsliceError(f"{path}: no build(fab) function")
    return module


def _factory(name: str):
    from pdkmaster.design import library
    from c4m.pdk.sky130 import StdCellFactory, stdcellcanvas, tech

    lib = library.RoutingGaugeLibrary(
        name=f"{name}_lib", tech=tech, routinggauge=stdcellcanvas.routinggauge,
    )
    return StdCellFactory(lib=lib)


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


def _record(name: str, cell) -> dict:
    from c4m.flexcell import activecolumnscell as acc

    circuit = cell.circuit
    poly = cell.canvas._poly

    lookup = {}
    for net in circuit.nets:
        for port in net.childports:
            lookup[port] = SUPPLIES.get(net.name, net.name)

    devices = []
    column_number = 0
    # the source cell keeps its flexcell active columns, left to right, in columns
    for column in cell.columns:
        transistors = [mos for mos in (column._nmos, column._pmos) if mos is not None]
        if not transistors:
            continue
        column_number += 1
        for mos in transistors:
            instance = circuit.instances[mos.name]
            x = mos._placed.bounds(mask=poly.mask).center.x
            devices.append({
                "name": mos.name,
                "row": "n" if isinstance(mos, acc.NMOST) else "p",
                "model": f"sky130_fd_pr__{instance.prim.name}",
                "x": round(x, 4),
                "w": round(instance.params["w"], 4),
                "l": round(instance.params["l"], 4),
                "column": column_number,
                "terminals": {key: lookup[instance.ports[PORTS[key]]] for key in TERMINALS},
            })

    return {
        "cell": name,
        "source_cell": cell.name,
        "ports": [SUPPLIES.get(port.name, port.name) for port in circuit.ports],
        "devices": devices,
    }


def build(name: str, root: Path = ROOT) -> dict:
    import pya
    from pdkmaster.io.klayout import export2db
    from c4m.pdk.sky130 import gds_layers

    module = _load_module(name, root)
    cell = module.build(_factory(name))
    if cell.name != f"{name}_src":
        raise MatchsliceError(f"cells/{name}/source.py: source cell is {cell.name}, not {name}_src")

    record = _record(name, cell)
    netlist = _netlister().export_circuit(cell.circuit)
    layout = export2db(cell, gds_layers=gds_layers, add_pin_label=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"

    out = root / "build" / "source"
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
            column=int(device.get("column", 0)), terminals=dict(terminals),
        ))

    if differences:
        raise MatchsliceError(
            f"{json_path} does not match {cdl_path}:\n  " + "\n  ".join(differences)
        )

    devices.sort(key=lambda device: (device.x, device.row))
    return Source(
        cell=name, source_cell=_field(record, "source_cell", str(json_path)),
        ports=tuple(subcircuit.ports), devices=tuple(devices),
    )


def read(name: str, root: Path = ROOT) -> Source:
    return load(
        name,
        root / "build" / "source" / f"{name}.json",
        root / "cells" / name / f"{name}.cdl",
    )


def main(args) -> int:
    names = args.names or source_names()
    if not names:
        raise MatchsliceError(f"{ROOT / 'cells'}: no cell has a source.py")
    for name in names:
        start = time.monotonic()
        record = build(name)
        elapsed = time.monotonic() - start
        print(
            f"{name}: {len(record['devices'])} devices in {record['source_cell']},"
            f" wrote build/source/{name}.gds .spice .json in {elapsed:.1f} s"
        )
    return 0
