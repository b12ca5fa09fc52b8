import itertools
import re

from matchslice import MatchsliceError
from matchslice.characterize import ngspice
from matchslice.characterize.dut import node

# the kit's default gmin leaks through every junction; leakage is read with it all but gone
GMIN = 1e-15


def states(inputs):
    """Every input vector, as {pin: level}, the first pin the most significant."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def deck(dut, corner, inputs, outputs, name, folder, indices=None, header=None):
    """An operating point for each input state of indices (default: every state), printing the supply current and
    the outputs' levels."""
    every = states(inputs)
    indices = range(len(every)) if indices is None else indices
    lines = [f"* {name}", header or ngspice.header(corner), dut.include(), dut.instance(), dut.supplies(corner.vdd)]
    lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in inputs]
    lines += [".control", f"option gmin={GMIN:g}"]
    for index in indices:
        lines += [f"alter v{node(pin)} = {level * corner.vdd:g}" for pin, level in every[index].items()]
        lines += ["op", f"let supply{index} = -i(vvdd)", f"print supply{index}"]
        lines += [f"let level{index}_{k} = v({node(pin)})" for k, pin in enumerate(outputs)]
        lines += [f"print level{index}_{k}" for k in range(len(outputs))]

        # each op leaves a plot of every node behind, and ngspice slows with each one kept
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return ngspice.Deck(name, folder, "\n".join(lines))


def read(log, inputs, outputs, functions, vdd, source, indices=None):
    """[(state, watts)] of the states of indices (default: every state), after checking that every output sits at the
    level its function gives."""
    values = {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log)
              if re.fullmatch(r"[-+]?\d[\d.]*(e[-+]?\d+)?", match[2], re.I)}
    every = states(inputs)
    found = []
    for index in range(len(every)) if indices is None else indices:
        state = every[index]
        key = f"supply{index}"
        if key not in values:
            raise MatchsliceError(f"{source}: no supply current for state {index}")
        for k, pin in enumerate(outputs):
            level = values.get(f"level{index}_{k}")
            if level is None:
                raise MatchsliceError(f"{source}: no level of {pin} for state {index}")
            wanted = functions[pin](state)
            if abs(level - wanted * vdd) > 0.1 * vdd:
                shown = " ".join(f"{name}={value}" for name, value in state.items())
                raise MatchsliceError(f"{source}: at {shown} {pin} sits at {level} V, not at {wanted}")
        if values[key] <= 0:
            raise MatchsliceError(f"{source}: state {index} draws no current from VDD")
        found.append((state, values[key] * vdd))
    return found
