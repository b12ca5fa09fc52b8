import importlib.util
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from matchslice import ROOT, MatchsliceError
from matchslice.characterize import ngspice


class BenchError(MatchsliceError):
    pass


@dataclass(frozen=True)
class Slice:
    """A slice in a bench's table: its figures' prefix, the per-bit arc, and inputs held at a level times the supply."""

    prefix: str
    related: str
    output: str
    held: tuple = ()


def environment(name):
    """One of the variables that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff sim or signoff run")
    return value


def supply(name="SIGNOFF_VDD"):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not 0 < value < 10:
        raise BenchError(f"{name} is {text!r}, not a supply in volts")
    return value


def header(path):
    """signoff's models, temperature and parameters, with the simulator options that the characteriser uses."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no model header")
    return f'.include "{path.resolve()}"\n.option {ngspice.OPTIONS}'


def slices_in(netlist, names):
    """The slices of a table that the netlist defines, in the table's order."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    found = [name for name in names if re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", text)]
    if not found:
        raise BenchError(f"{netlist}: holds none of {', '.join(names)}")
    return found


def load_script(bench):
    """benches/BENCH/run.py as a module; the benches are scripts, not part of the package."""
    spec = importlib.util.spec_from_file_location(f"{bench}_run", ROOT / "benches" / bench / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
