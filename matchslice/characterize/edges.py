from dataclasses import dataclass, field
from pathlib import Path

from matchslice import MatchsliceError
from matchslice.characterize import ngspice
from matchslice.characterize.dut import SUPPLIES, bit_net, node
from matchslice.characterize.waves import read_wrdata

# full ramp of a straight edge for each second of 20% to 80% slew
RAMP_PER_SLEW = 1 / 0.6
LEAD = 0.2e-9
TRANSIENTS_PER_DECK = 2

# the run goes on a little past the last slot, so that the slot's end is inside it
TAIL = 0.1e-9

# time after an input edge for the output and the reset path to come to rest
SETTLE_BASE = 3e-9
SETTLE_PER_FARAD = 15e-9 / 1e-12

# the tail of each slot must be quiet: beyond its standing current, at most this share of the slot's energy
QUIET_SHARE = 0.002
QUIET_FLOOR = 0.02e-15

# the next slot's ramp may start on the boundary, so the current is read this far before it
GUARD = 20e-12

# the grid point that every bit measures, for the spread between bits
SPREAD = (1, 1)


@dataclass(frozen=True)
class Point:
    slew_index: int
    load_index: int
    slew: float
    load: float

    @property
    def ramp(self):
        return self.slew * RAMP_PER_SLEW


@dataclass(frozen=True)
class Arc:
    """A per-bit combinational arc: related input port to output port, other inputs held."""

    related: str
    output: str
    sense: str = "positive_unate"
    held: tuple = ()
    reset_nets: tuple = ()

    def output_rises(self, input_rises):
        return input_rises == (self.sense == "positive_unate")


def arc_of(cell, output, reset_nets=()):
    """The arc of an output that reads one input, with its sense from the cell's function."""
    function = cell.function(output)
    if len(function.inputs) != 1:
        raise MatchsliceError(f"{cell.path}: {output} reads {len(function.inputs)} inputs; "
                              "only single-input arcs are characterised so far")
    related = function.inputs[0]
    low, high = function.value({related: 0}), function.value({related: 1})
    if low == high:
        raise MatchsliceError(f"{cell.path}: {output} does not follow {related}")
    return Arc(related, output, "positive_unate" if high else "negative_unate", reset_nets=tuple(reset_nets))


@dataclass
class Transient:
    """Up to one point on each bit. Bits rise in turn, then fall in turn, each in a slot of its own."""

    points: list
    slot: float = 0.0
    times: dict = field(default_factory=dict)

    def __post_init__(self):
        loaded = [point for point in self.points if point]
        longest = max(point.ramp for point in loaded)
        self.slot = longest + SETTLE_BASE + SETTLE_PER_FARAD * max(point.load for point in loaded)
        bits = len(self.points)
        for bit, point in enumerate(self.points):
            if point:
                self.times[bit] = tuple(LEAD + self.slot * (bit + turn * bits) + longest / 2 for turn in (0, 1))

    @property
    def end(self):
        return LEAD + self.slot * 2 * len(self.points)

    def window(self, bit, turn):
        start = self.times[bit][turn] - max(point.ramp for point in self.points if point) / 2
        return start, start + self.slot


def grid(settings):
    return [Point(i, j, slew, load) for i, slew in enumerate(settings.slews) for j, load in enumerate(settings.loads)]


def plan(settings, bits, spread=SPREAD):
    """Transients that cover every grid point once on some bit, turning the bits so that each sees all sizes,
    and a last one with the spread point on every bit."""
    points = grid(settings)
    anchor = next(point for point in points if (point.slew_index, point.load_index) == spread)
    rest = [point for point in points if point is not anchor]
    transients = []
    for start in range(0, len(rest), bits):
        chunk = rest[start:start + bits]
        turn = len(transients) % bits
        row = [None] * bits
        for slot, point in enumerate(chunk):
            row[(slot + turn) % bits] = point
        transients.append(Transient(row))
    transients.append(Transient([anchor] * bits))
    return transients


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def decks(dut, corner, arc, transients, name, folder, header=None):
    """[(deck, its transients)], TRANSIENTS_PER_DECK a deck, each deck numbered after name and folder."""
    folder = Path(folder)
    found = []
    for index, group in enumerate(chunks(transients, TRANSIENTS_PER_DECK)):
        found.append((deck(dut, corner, arc, group, f"{name}{index}", folder.parent / f"{folder.name}{index}", header), group))
    return found


def probes(arc, bits):
    names = []
    for bit in range(bits):
        names += [f"v({node(f'{arc.related}[{bit}]')})", f"v({node(f'{arc.output}[{bit}]')})", f"i(v{node(f'{arc.related}[{bit}]')})"]
        names += [f"v(xdut.{bit_net(bit, net)})" for net in arc.reset_nets]
    return names + ["i(vvdd)"]


def deck(dut, corner, arc, transients, name, folder, header=None):
    bits = len(transients[0].points)
    lines = [f"* {name}", header or ngspice.header(corner), dut.include(), dut.instance(), dut.supplies(corner.vdd)]
    ports = {arc.related, arc.output, *(port for port, _ in arc.held)}
    for port in dut.ports:
        base = port.split("[")[0]
        if base not in ports and port.upper() not in SUPPLIES:
            raise MatchsliceError(f"{dut.name}: port {port} is neither the arc's nor held")
    for bit in range(bits):
        lines.append(f"v{node(f'{arc.related}[{bit}]')} {node(f'{arc.related}[{bit}]')} 0 0")
        lines.append(f"cload_{bit} {node(f'{arc.output}[{bit}]')} 0 1f")
        for port, level in arc.held:
            lines.append(f"v{node(f'{port}[{bit}]')} {node(f'{port}[{bit}]')} 0 {level * corner.vdd:g}")
    names = probes(arc, bits)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(names)]
    outputs = []
    for index, transient in enumerate(transients):
        for bit, point in enumerate(transient.points):
            source = f"v{node(f'{arc.related}[{bit}]')}"
            edges = [(at, point.ramp) for at in transient.times[bit]] if point else []
            values = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in ngspice.ramp_points(0, edges, corner.vdd))
            lines.append(f"alter @{source}[pwl] = [ {values} {transient.end * 2:.6e} 0 ]")
            lines.append(f"alter cload_{bit} = {(point.load if point else 1e-15):.6e}")
        outputs.append(f"edges{index}.txt")
        lines += [f"tran 10p {transient.end + TAIL:.6e} 0 {ngspice.LONGEST_STEP:g}", f"wrdata {outputs[-1]} {' '.join(names)}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return ngspice.Deck(name, folder, "\n".join(lines), outputs)


@dataclass
class Edge:
    delay: float
    slew: float
    energy: float
    capacitance: float
    reset: float = None


def analyse(path, transient, arc, vdd, source):
    """{bit: (rise Edge, fall Edge)} of one transient's waveform file."""
    bits = len(transient.points)
    names = probes(arc, bits)
    waves = read_wrdata(path, names)
    found = {}
    for bit, point in enumerate(transient.points):
        if not point:
            continue
        edges = []
        for turn, input_rises in ((0, True), (1, False)):
            start, end = transient.window(bit, turn)
            end -= GUARD
            at = transient.times[bit][turn]
            rises = arc.output_rises(input_rises)
            out = f"v({node(f'{arc.output}[{bit}]')})"
            where = f"{source}, bit {bit}, {'rising' if input_rises else 'falling'} input"
            middle = waves.crossings(out, vdd / 2, rises, start, end)
            back = waves.crossings(out, vdd / 2, not rises, start, end)
            if len(middle) != 1 or back:
                raise MatchsliceError(f"{where}: the output crosses half supply {len(middle)} times the way the arc says "
                                      f"and {len(back)} times the other way")
            delay = middle[0] - at
            low = [time for time in waves.crossings(out, 0.2 * vdd if rises else 0.8 * vdd, rises, start, middle[0])]
            high = [time for time in waves.crossings(out, 0.8 * vdd if rises else 0.2 * vdd, rises, middle[0], end)]
            if not low or not high:
                raise MatchsliceError(f"{where}: the output does not pass 20% and 80% of the swing")
            slew = high[0] - low[-1]

            # supply charge beyond the standing current at the end of the slot
            standing = -waves.at("i(vvdd)", end)
            drawn = (-waves.integral("i(vvdd)", start, end) - standing * (end - start)) * vdd
            tail_start = end - 0.2 * (end - start)
            tail = (-waves.integral("i(vvdd)", tail_start, end) - standing * (end - tail_start)) * vdd
            if abs(tail) > max(QUIET_SHARE * abs(drawn), QUIET_FLOOR):
                raise MatchsliceError(f"{where}: the supply still draws {tail * 1e15:.3g} fJ in the last fifth of the slot")
            if abs(waves.at(out, end) - (vdd if rises else 0)) > 0.01 * vdd:
                raise MatchsliceError(f"{where}: the output is not at its rail by the end of the slot")
            energy = drawn - (point.load * vdd ** 2 if rises else 0.0)

            source_name = f"i(v{node(f'{arc.related}[{bit}]')})"
            held_current = waves.at(source_name, end)
            capacitance = abs(waves.integral(source_name, start, end) - held_current * (end - start)) / vdd

            reset = None
            if arc.reset_nets:
                marks = [waves.first_crossing(f"v(xdut.{bit_net(bit, net)})", vdd / 2, not rises, middle[0], end)
                         for net in arc.reset_nets]
                reset = max(marks) - middle[0]
            edges.append(Edge(delay, slew, energy, capacitance, reset))
        found[bit] = tuple(edges)
    return found
