import importlib.util
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from matchslice import ROOT, MatchsliceError
from matchslice.characterize import ngspice
from matchslice.characterize.dut import SUPPLIES, node


class BenchError(MatchsliceError):
    pass


@dataclass(frozen=True)
class Case:
    """One way of moving every bit's output: the input that moves, and the inputs held at a level times the supply.
    A held level given as a tuple has one entry a bit. label names the case in figures and folders."""

    label: str
    related: str
    output: str = "X"
    held: tuple = ()

    def levels(self, bit):
        return {port: level[bit] if isinstance(level, tuple) else level for port, level in self.held}


@dataclass(frozen=True)
class Slice:
    """A slice in a bench's table: its figures' prefix and the cases that the bench runs on it."""

    prefix: str
    cases: tuple


def is_spine(dut, port, bits):
    """A port that the netlist gives one pin with no bit number, where the bench drives several bits."""
    found = dut.bits(port)
    return bits > 1 and len(found) == 1 and "[" not in found[0]


def pins(dut, port, bits):
    """The pin of port that each bit sees: a bus has one a bit, and a spine is the same pin for every bit."""
    found = dut.bits(port)
    if is_spine(dut, port, bits):
        return found * bits
    if len(found) != bits:
        raise BenchError(f"{dut.netlist}: {dut.name} has {len(found)} bits of {port}, and the bench drives {bits}")
    return found


def check_ports(dut, case, bits):
    """Every port of the slice is the case's input, its output, held, or a supply."""
    known = {*pins(dut, case.related, bits), *pins(dut, case.output, bits),
             *(pin for port, _ in case.held for pin in pins(dut, port, bits))}
    stray = [port for port in dut.ports if port not in known and port.upper() not in SUPPLIES]
    if stray:
        raise BenchError(f"{dut.netlist}: port {', '.join(stray)} of {dut.name} is neither driven, loaded nor held")


def held_sources(dut, case, bits, vdd):
    """One source for each held pin. A spine serves every bit, so its bits must agree on its level."""
    levels = {}
    for bit in range(bits):
        for port, level in case.levels(bit).items():
            pin = pins(dut, port, bits)[bit]
            if levels.setdefault(pin, level) != level:
                raise BenchError(f"{dut.name}: {pin} is one pin for every bit, held at {levels[pin]} and at {level}")
    return [f"v{node(pin)} {node(pin)} 0 {level * vdd:g}" for pin, level in levels.items()]


def direction(function, case, bit):
    """True where the output rises as the case's input rises, False where it falls; an input that leaves the output
    where it is fails."""
    levels = case.levels(bit)
    low, high = (function.value(levels | {case.related: level}) for level in (0, 1))
    if low == high:
        held = ", ".join(f"{port}={level}" for port, level in levels.items())
        raise BenchError(f"{function.output} does not follow {case.related} with {held or 'nothing held'}")
    return bool(high)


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
