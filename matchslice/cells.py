import tomllib
from dataclasses import dataclass
from pathlib import Path

from matchslice import ROOT, MatchsliceError
from matchslice.checks.tracks import CellSlice, read_cell_slice
from matchslice.function import Function, parse

CELLS = ROOT / "cells"
TOP_KEYS = {"function", "kind", "compare", "ports", "slice", "characterize"}
DIRECTIONS = ("input", "output", "inout")
CHARACTERIZE_KEYS = {"reset_nets": list}


@dataclass(frozen=True)
class Cell:
    leaf: str
    path: Path
    functions: tuple
    ports: dict
    slice: CellSlice
    compare: str = ""
    reset_nets: tuple = ()

    @property
    def inputs(self):
        return [port for port in self.slice.ports if self.ports[port] == "input"]

    @property
    def outputs(self):
        return [port for port in self.slice.ports if self.ports[port] == "output"]

    def function(self, output) -> Function:
        return next(function for function in self.functions if function.output == output)


def read_cell(path) -> Cell:
    """cells/NAME/cell.toml: function, ports and slice of a leaf cell."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read the cell record ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise MatchsliceError(f"{path}: garbled TOML ({error})") from None
    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise MatchsliceError(f"{path}: unknown key {', '.join(unknown)}")
    ports = data.get("ports")
    if not isinstance(ports, dict) or any(direction not in DIRECTIONS for direction in ports.values()):
        raise MatchsliceError(f"{path}: [ports] gives each port one of {', '.join(DIRECTIONS)}")
    texts = data.get("function")
    texts = [texts] if isinstance(texts, str) else texts
    if not texts or not all(isinstance(text, str) for text in texts):
        raise MatchsliceError(f"{path}: function is a string or a list of strings")
    functions = tuple(parse(text) for text in texts)
    for function in functions:
        if ports.get(function.output) != "output":
            raise MatchsliceError(f"{path}: function {function.output} is not an output in [ports]")
        strangers = [name for name in function.inputs if ports.get(name) != "input"]
        if strangers:
            raise MatchsliceError(f"{path}: function of {function.output} reads {', '.join(strangers)}, which are not inputs")
    missing = [port for port, direction in ports.items() if direction == "output" and port not in {f.output for f in functions}]
    if missing:
        raise MatchsliceError(f"{path}: no function for {', '.join(missing)}")
    characterize = data.get("characterize", {})
    for key, value in characterize.items():
        if key not in CHARACTERIZE_KEYS or not isinstance(value, CHARACTERIZE_KEYS[key]):
            raise MatchsliceError(f"{path}: key characterize.{key}: unknown key or wrong type")
    cell_slice = read_cell_slice(path)
    absent = [port for port in cell_slice.ports if port not in ports]
    if absent:
        raise MatchsliceError(f"{path}: slice port {', '.join(absent)} is not in [ports]")
    return Cell(path.parent.name, path, functions, dict(ports), cell_slice, data.get("compare", ""),
                tuple(characterize.get("reset_nets", ())))


def cell_of_slice(slice_name, folder=CELLS):
    """The leaf record whose slice is slice_name."""
    for path in sorted(Path(folder).glob("*/cell.toml")):
        cell = read_cell(path)
        if cell.slice.name == slice_name:
            return cell
    raise MatchsliceError(f"no cells/*/cell.toml has the slice {slice_name}")
