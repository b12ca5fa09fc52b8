import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from matchslice import ROOT, MatchsliceError
from matchslice.function import Function, parse

CELLS = ROOT / "cells"
TOP_KEYS = {"function", "kind", "compare", "ports", "slice", "characterize", "flop"}
FLOP_KEYS = ("clock", "data", "output")
DIRECTIONS = ("input", "output", "inout")
CHARACTERIZE_KEYS = {"reset_nets": list}
CELL_SLICE_KEYS = {"name": str, "bits": int, "ports": list, "spines": dict, "array": str}
OPTIONAL_SLICE_KEYS = ("spines", "array")


@dataclass(frozen=True)
class CellSlice:
    """ports holds every slice port in the record's order; a spine is one pin for all bits, the rest are buses."""

    name: str
    bits: int
    ports: tuple[str, ...]
    spines: dict[str, int]
    array: str | None = None

    @property
    def buses(self):
        return tuple(port for port in self.ports if port not in self.spines)


@dataclass(frozen=True)
class Flop:
    clock: str
    data: str
    output: str


@dataclass(frozen=True)
class Cell:
    leaf: str
    path: Path
    functions: tuple
    ports: dict
    slice: CellSlice
    compare: str = ""
    reset_nets: tuple = ()
    flop: Flop | None = None

    @property
    def inputs(self):
        return [port for port in self.slice.ports if self.ports[port] == "input"]

    @property
    def outputs(self):
        return [port for port in self.slice.ports if self.ports[port] == "output"]

    def function(self, output) -> Function:
        return next(function for function in self.functions if function.output == output)


def _read_record(path):
    """The text of a cell record and its TOML."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read the cell record ({error.strerror})") from None
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"at line (\d+)", str(error))
        where = f"{path}:{found.group(1)}" if found else f"{path}"
        raise MatchsliceError(f"{where}: garbled TOML ({error})") from None


def read_cell_slice(path) -> CellSlice:
    path = Path(path)
    return _cell_slice(path, *_read_record(path))


def _cell_slice(path, text, data) -> CellSlice:
    section = data.get("slice")
    if not isinstance(section, dict):
        raise MatchsliceError(f"{path}: key slice: no [slice] table")
    key_lines = _slice_key_lines(text)

    def where(key):
        return f"{path}:{key_lines[key]}" if key in key_lines else f"{path}"

    problems = []
    for key in section:
        if key not in CELL_SLICE_KEYS:
            problems.append(f"{where(key)}: key slice.{key}: unknown key")
    for key, kind in CELL_SLICE_KEYS.items():
        if key not in section:
            if key not in OPTIONAL_SLICE_KEYS:
                problems.append(f"{path}: key slice.{key}: missing")
        elif isinstance(section[key], bool) or not isinstance(section[key], kind):
            problems.append(f"{where(key)}: key slice.{key}: expected {kind.__name__}, "
                            f"found {type(section[key]).__name__}")
    if problems:
        raise MatchsliceError("\n".join(problems))

    bits = section["bits"]
    ports = section["ports"]
    spines = section.get("spines", {})
    if bits < 1:
        problems.append(f"{where('bits')}: key slice.bits: {bits} must be at least 1")
    if not all(isinstance(port, str) and port for port in ports) or len(set(ports)) != len(ports):
        problems.append(f"{where('ports')}: key slice.ports: ports must be distinct names")
    for name, track in spines.items():
        if isinstance(track, bool) or not isinstance(track, int) or track < 0:
            problems.append(f"{where('spines')}: key slice.spines.{name}: track {track!r} "
                            f"is not a track number from 0")
    tracks = [track for track in spines.values()]
    if len(set(tracks)) != len(tracks):
        problems.append(f"{where('spines')}: key slice.spines: two spines share a track")
    for name in spines:
        if name in ports:
            problems.append(f"{where('spines')}: key slice.spines.{name}: {name} runs on a spine and is also "
                            f"listed as a bus in slice.ports")
    if problems:
        raise MatchsliceError("\n".join(problems))

    # buses and spines in the order of the record's [ports] table
    order = list(data.get("ports", {})) if isinstance(data.get("ports"), dict) else []
    named = [*ports, *spines]
    ordered = [port for port in order if port in named] + [port for port in named if port not in order]
    return CellSlice(section["name"], bits, tuple(ordered), dict(spines), section.get("array"))


def read_cell(path) -> Cell:
    """cells/NAME/cell.toml: function, ports and slice of a leaf cell."""
    path = Path(path)
    text, data = _read_record(path)
    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise MatchsliceError(f"{path}: unknown key {', '.join(unknown)}")
    ports = data.get("ports")
    if not isinstance(ports, dict) or any(direction not in DIRECTIONS for direction in ports.values()):
        raise MatchsliceError(f"{path}: [ports] gives each port one of {', '.join(DIRECTIONS)}")
    flop = _flop(path, data.get("flop"), ports)
    texts = data.get("function", [] if flop else None)
    texts = [texts] if isinstance(texts, str) else texts
    if texts is None or not isinstance(texts, list) or not all(isinstance(text, str) for text in texts):
        raise MatchsliceError(f"{path}: function is a string or a list of strings")
    functions = tuple(parse(text) for text in texts)
    for function in functions:
        if ports.get(function.output) != "output":
            raise MatchsliceError(f"{path}: function {function.output} is not an output in [ports]")
        strangers = [name for name in function.inputs if ports.get(name) != "input"]
        if strangers:
            raise MatchsliceError(f"{path}: function of {function.output} reads {', '.join(strangers)}, which are not inputs")
    if flop and flop.output in {f.output for f in functions}:
        raise MatchsliceError(f"{path}: {flop.output} is the output of [flop] and has a function too")
    driven = {f.output for f in functions} | ({flop.output} if flop else set())
    missing = [port for port, direction in ports.items() if direction == "output" and port not in driven]
    if missing:
        raise MatchsliceError(f"{path}: no function for {', '.join(missing)}")
    characterize = data.get("characterize", {})
    for key, value in characterize.items():
        if key not in CHARACTERIZE_KEYS or not isinstance(value, CHARACTERIZE_KEYS[key]):
            raise MatchsliceError(f"{path}: key characterize.{key}: unknown key or wrong type")
    cell_slice = _cell_slice(path, text, data)
    absent = [port for port in cell_slice.ports if port not in ports]
    if absent:
        raise MatchsliceError(f"{path}: slice port {', '.join(absent)} is not in [ports]")
    return Cell(path.parent.name, path, functions, dict(ports), cell_slice, data.get("compare", ""),
                tuple(characterize.get("reset_nets", ())), flop)


def _flop(path, section, ports):
    """[flop]: the clock, data input and output of an edge-triggered flop."""
    if section is None:
        return None
    if not isinstance(section, dict):
        raise MatchsliceError(f"{path}: key flop: expected a table")
    unknown = sorted(set(section) - set(FLOP_KEYS))
    missing = [key for key in FLOP_KEYS if key not in section]
    if unknown or missing:
        raise MatchsliceError(f"{path}: [flop] takes {', '.join(FLOP_KEYS)}"
                              + (f"; unknown {', '.join(unknown)}" if unknown else "")
                              + (f"; missing {', '.join(missing)}" if missing else ""))
    wanted = {"clock": "input", "data": "input", "output": "output"}
    for key, direction in wanted.items():
        if ports.get(section[key]) != direction:
            raise MatchsliceError(f"{path}: key flop.{key}: {section[key]!r} is not an {direction} in [ports]")
    return Flop(section["clock"], section["data"], section["output"])


def cell_of_slice(slice_name, folder=CELLS):
    """The leaf record whose slice is slice_name."""
    for path in sorted(Path(folder).glob("*/cell.toml")):
        cell = read_cell(path)
        if cell.slice.name == slice_name:
            return cell
    raise MatchsliceError(f"no cells/*/cell.toml has the slice {slice_name}")


def _slice_key_lines(text: str) -> dict[str, int]:
    found = {}
    inside = False
    for number, line in enumerate(text.splitlines(), start=1):
        header = re.match(r"\s*\[\s*([^\]]+?)\s*\]", line)
        if header:
            inside = header.group(1) == "slice"
            continue
        key = re.match(r"\s*([A-Za-z0-9_\-]+)\s*=", line)
        if inside and key and key.group(1) not in found:
            found[key.group(1)] = number
    return found
