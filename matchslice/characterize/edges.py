import itertools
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

SENSES = ("positive_unate", "negative_unate", "non_unate")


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
    """A per-bit combinational arc in one side state: related input port to output port, the other inputs held at
    ((port, level), ...). A port in spines is one pin that every bit shares."""

    related: str
    output: str
    sense: str = "positive_unate"
    held: tuple = ()
    reset_nets: tuple = ()
    spines: tuple = ()

    def output_rises(self, input_rises):
        return input_rises == (self.sense == "positive_unate")

    def pin(self, port, bit):
        return port if port in self.spines else f"{port}[{bit}]"

    @property
    def on_spine(self):
        return self.related in self.spines

    def when(self, bit):
        """The side state on one bit as Liberty writes a condition, or "" where nothing is held."""
        return "&".join(("" if level else "!") + self.pin(port, bit) for port, level in self.held)


@dataclass(frozen=True)
class Timing:
    """The side states in which one input moves one output. Where they share a sense, each side state is a timing
    group of its own with its when; where they differ, one non_unate group takes the slowest side state."""

    related: str
    output: str
    arcs: tuple

    @property
    def sense(self):
        senses = {arc.sense for arc in self.arcs}
        return senses.pop() if len(senses) == 1 else "non_unate"

    @property
    def on_spine(self):
        return self.arcs[0].on_spine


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


def timings(cell):
    """Every input that moves each output, with each side state in which it does, from the cell's function.
    A side state lists the held spines first, then the held buses in the slice's order."""
    spines = tuple(cell.slice.spines)
    found = []
    for output in cell.outputs:
        if output in spines:
            raise MatchsliceError(f"{cell.path}: the output {output} runs on a spine; only bus outputs are characterised")
        function = cell.function(output)
        strangers = [name for name in function.inputs if name not in cell.slice.ports]
        if strangers:
            raise MatchsliceError(f"{cell.path}: {output} reads {', '.join(strangers)}, which the slice has no port for")
        ordered = [port for port in cell.slice.ports if port in function.inputs]
        for related in ordered:
            others = [port for port in ordered if port != related and port in spines]
            others += [port for port in ordered if port != related and port not in spines]
            arcs = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, levels))
                low, high = function.value(state | {related: 0}), function.value(state | {related: 1})
                if low != high:
                    arcs.append(Arc(related, output, "positive_unate" if high else "negative_unate", tuple(state.items()),
                                    tuple(cell.reset_nets), spines))
            if not arcs:
                raise MatchsliceError(f"{cell.path}: {output} does not follow {related}")
            found.append(Timing(related, output, tuple(arcs)))
    return found


def check_fit(function, related, sense, held, where):
    """Refuses a timing group whose sense or condition the function contradicts. held is {port: level}."""
    others = [name for name in function.inputs if name != related]
    if related not in function.inputs:
        raise MatchsliceError(f"{where}: {function.output} does not read {related}")
    strangers = [port for port in held if port not in others]
    if strangers:
        raise MatchsliceError(f"{where}: the condition names {', '.join(strangers)}, which {function.output} does not read "
                              f"besides {related}")
    if sense not in SENSES:
        raise MatchsliceError(f"{where}: no timing sense {sense}")
    moves = set()
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if any(state[port] != level for port, level in held.items()):
            continue
        low, high = function.value(state | {related: 0}), function.value(state | {related: 1})
        if low != high:
            moves.add("positive_unate" if high else "negative_unate")
    shown = " ".join(f"{port}={level}" for port, level in held.items()) or "any side state"
    if not moves:
        raise MatchsliceError(f"{where}: {related} never moves {function.output} at {shown}")
    fits = len(moves) == 2 if sense == "non_unate" else moves == {sense}
    if not fits:
        raise MatchsliceError(f"{where}: {sense} does not fit the function, by which {related} moves {function.output} "
                              f"{' and '.join(sorted(moves))} at {shown}")


@dataclass(frozen=True)
class Measure:
    """One bit measured in a slot, at one grid point and side state."""

    bit: int
    point: Point
    arc: Arc


@dataclass(frozen=True)
class Slot:
    """A stretch of a transient from start to end: the inputs that flip at its 50% time at, each (pin, rising),
    and the bits measured on the first of them."""

    start: float
    at: float
    ramp: float
    end: float
    flips: tuple
    measured: tuple = ()


@dataclass
class Transient:
    """Up to one point on each bit. Bits rise in turn, then fall in turn, each in a slot of its own.
    arcs gives each bit its own side state; without it every bit takes the deck's arc."""

    points: list
    arcs: list = None
    slot: float = field(default=0.0, init=False)
    times: dict = field(default_factory=dict, init=False)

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

    def arc_on(self, bit, arc):
        if not self.arcs:
            return arc
        return self.arcs[bit] or next(mine for mine in self.arcs if mine)

    def slots(self, arc):
        found = []
        for turn, rises in ((0, True), (1, False)):
            for bit, point in enumerate(self.points):
                if point:
                    mine = self.arc_on(bit, arc)
                    start, end = self.window(bit, turn)
                    found.append(Slot(start, self.times[bit][turn], point.ramp, end, ((mine.pin(mine.related, bit), rises),),
                                      (Measure(bit, point, mine),)))
        return found

    def levels(self, arc):
        """{pin: level} at the start. A bit with no point holds its input low and the side state of the others."""
        found = {}
        for bit in range(len(self.points)):
            mine = self.arc_on(bit, arc)
            hold(found, mine.pin(mine.related, bit), 0)
            for port, level in mine.held:
                hold(found, mine.pin(port, bit), level)
        return found

    def loads(self):
        return [point.load if point else 1e-15 for point in self.points]


@dataclass
class SpineTransient:
    """Every bit at one load and side state, all moved at once by a spine input: for each side state in turn, a rise
    and a fall of the spine at each point's slew. Between side states the held inputs of every bit flip together in a
    slot of their own, which nothing measures. Each bit's energy is the slot's share, since the bits are alike."""

    states: list
    bits: int
    end: float = field(default=0.0, init=False)

    def __post_init__(self):
        loads = {point.load for _, points in self.states for point in points}
        if len(loads) != 1:
            raise MatchsliceError("a transient on a spine holds every bit at one load")
        self.load = loads.pop()
        settle = SETTLE_BASE + SETTLE_PER_FARAD * self.load
        self._levels, self._slots = {}, []
        first = self.states[0][0]
        for bit in range(self.bits):
            hold(self._levels, first.pin(first.related, bit), 0)
            for port, level in first.held:
                hold(self._levels, first.pin(port, bit), level)
        at, current = LEAD, dict(self._levels)
        for arc, points in self.states:
            wanted = {arc.pin(port, bit): level for bit in range(self.bits) for port, level in arc.held}
            flips = tuple((pin, level == 1) for pin, level in wanted.items() if current[pin] != level)
            if flips:
                ramp = min(point.ramp for _, group in self.states for point in group)
                self._slots.append(Slot(at, at + ramp / 2, ramp, at + ramp + settle, flips))
                at += ramp + settle
                current |= wanted
            for point in points:
                for rises in (True, False):
                    measured = tuple(Measure(bit, point, arc) for bit in range(self.bits))
                    self._slots.append(Slot(at, at + point.ramp / 2, point.ramp, at + point.ramp + settle,
                                            ((arc.related, rises),), measured))
                    at += point.ramp + settle
        self.end = at

    def slots(self, arc=None):
        return list(self._slots)

    def levels(self, arc=None):
        return dict(self._levels)

    def loads(self):
        return [self.load] * self.bits


def hold(levels, pin, level):
    if levels.get(pin, level) != level:
        raise MatchsliceError(f"one transient holds {pin} at both levels")
    levels[pin] = level


def grid(settings):
    return [Point(i, j, slew, load) for i, slew in enumerate(settings.slews) for j, load in enumerate(settings.loads)]


def plan(settings, bits, spread=SPREAD, arcs=None):
    """Transients that cover every grid point once on some bit in each side state of arcs, turning the bits so that
    each sees all sizes and side states, and for each side state a last one with the spread point on every bit."""
    points = grid(settings)
    anchor = next(point for point in points if (point.slew_index, point.load_index) == spread)
    states = list(arcs) if arcs else [None]
    rest = [(point, state) for point in points if point is not anchor for state in states]
    transients = []
    for start in range(0, len(rest), bits):
        chunk = rest[start:start + bits]
        turn = len(transients) % bits
        row, row_arcs = [None] * bits, [None] * bits
        for slot, (point, state) in enumerate(chunk):
            row[(slot + turn) % bits] = point
            row_arcs[(slot + turn) % bits] = state
        transients.append(Transient(row, row_arcs if arcs else None))
    for state in states:
        transients.append(Transient([anchor] * bits, [state] * bits if arcs else None))
    return transients


def spine_plan(settings, bits, arcs):
    """A transient for each load, in which the spine moves every bit at each slew in each side state."""
    points = grid(settings)
    return [SpineTransient([(arc, [point for point in points if point.load_index == load]) for arc in arcs], bits)
            for load in range(len(settings.loads))]


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def decks(dut, corner, arc, transients, name, folder, header=None, per_deck=TRANSIENTS_PER_DECK):
    """[(deck, its transients)], per_deck transients a deck, each deck numbered after name and folder."""
    folder = Path(folder)
    found = []
    for index, group in enumerate(chunks(transients, per_deck)):
        found.append((deck(dut, corner, arc, group, f"{name}{index}", folder.parent / f"{folder.name}{index}", header), group))
    return found


def probes(arc, bits):
    names = [f"v({node(arc.related)})", f"i(v{node(arc.related)})"] if arc.on_spine else []
    for bit in range(bits):
        related, output = node(arc.pin(arc.related, bit)), node(f"{arc.output}[{bit}]")
        names += [f"v({output})"] if arc.on_spine else [f"v({related})", f"v({output})", f"i(v{related})"]
        names += [f"v(xdut.{bit_net(bit, net)})" for net in arc.reset_nets]
    return names + ["i(vvdd)"]


def deck(dut, corner, arc, transients, name, folder, header=None):
    bits = len(dut.bits(arc.output))
    lines = [f"* {name}", header or ngspice.header(corner), dut.include(), dut.instance(), dut.supplies(corner.vdd)]
    sources = {}
    for transient in transients:
        sources |= transient.levels(arc)
    driven = {node(pin) for pin in sources} | {node(pin) for pin in dut.bits(arc.output)}
    for port in dut.ports:
        if port.upper() not in SUPPLIES and node(port) not in driven:
            raise MatchsliceError(f"{dut.name}: port {port} is neither the arc's nor held")
    lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in sources]
    lines += [f"cload_{bit} {node(f'{arc.output}[{bit}]')} 0 1f" for bit in range(bits)]
    names = probes(arc, bits)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(names)]
    outputs = []
    for index, transient in enumerate(transients):
        levels, slots = transient.levels(arc), transient.slots(arc)
        if set(levels) != set(sources):
            raise MatchsliceError(f"{name}: the transients of one deck drive different inputs")
        for pin in sources:
            edges = [(slot.at, slot.ramp) for slot in slots for flipped, _ in slot.flips if flipped == pin]
            last = (levels[pin] + len(edges)) % 2
            values = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in ngspice.ramp_points(levels[pin], edges, corner.vdd))
            lines.append(f"alter @v{node(pin)}[pwl] = [ {values} {transient.end * 2:.6e} {last * corner.vdd:g} ]")
        for bit, load in enumerate(transient.loads()):
            lines.append(f"alter cload_{bit} = {load:.6e}")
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


def measure(path, transient, arc, vdd, source):
    """[(Measure, (Edge of the rising input, Edge of the falling input))] of one transient's waveform file."""
    bits = len(transient.loads())
    waves = read_wrdata(path, probes(arc, bits))
    found = {}
    for slot in transient.slots(arc):
        if not slot.measured:
            continue
        pin, input_rises = slot.flips[0]
        start, end = slot.start, slot.end - GUARD

        # supply charge beyond the standing current at the end of the slot, shared by the bits that move in it
        standing = -waves.at("i(vvdd)", end)
        drawn = (-waves.integral("i(vvdd)", start, end) - standing * (end - start)) * vdd
        tail_start = end - 0.2 * (end - start)
        tail = (-waves.integral("i(vvdd)", tail_start, end) - standing * (end - tail_start)) * vdd
        direction = "rising" if input_rises else "falling"
        if abs(tail) > max(QUIET_SHARE * abs(drawn), QUIET_FLOOR):
            raise MatchsliceError(f"{source}, bit {slot.measured[0].bit}, {direction} input: the supply still draws {tail * 1e15:.3g} fJ "
                                  "in the last fifth of the slot")
        charged, marks = 0.0, []
        for entry in slot.measured:
            bit, rises = entry.bit, entry.arc.output_rises(input_rises)
            out = f"v({node(f'{arc.output}[{bit}]')})"
            where = f"{source}, bit {bit}, {direction} input"
            middle = waves.crossings(out, vdd / 2, rises, start, end)
            back = waves.crossings(out, vdd / 2, not rises, start, end)
            if len(middle) != 1 or back:
                raise MatchsliceError(f"{where}: the output crosses half supply {len(middle)} times the way the arc says "
                                      f"and {len(back)} times the other way")
            delay = middle[0] - slot.at
            low = waves.crossings(out, 0.2 * vdd if rises else 0.8 * vdd, rises, start, middle[0])
            high = waves.crossings(out, 0.8 * vdd if rises else 0.2 * vdd, rises, middle[0], end)
            if not low or not high:
                raise MatchsliceError(f"{where}: the output does not pass 20% and 80% of the swing")
            slew = high[0] - low[-1]
            if abs(waves.at(out, end) - (vdd if rises else 0)) > 0.01 * vdd:
                raise MatchsliceError(f"{where}: the output is not at its rail by the end of the slot")
            charged += entry.point.load * vdd ** 2 if rises else 0.0
            reset = None
            if entry.arc.reset_nets:
                resets = [waves.first_crossing(f"v(xdut.{bit_net(bit, net)})", vdd / 2, not rises, middle[0], end)
                          for net in entry.arc.reset_nets]
                reset = max(resets) - middle[0]
            marks.append((entry, delay, slew, reset))
        energy = (drawn - charged) / len(slot.measured)

        # charge over swing of the source that moves, the whole pin where it is a spine
        current = f"i(v{node(pin)})"
        held_current = waves.at(current, end)
        capacitance = abs(waves.integral(current, start, end) - held_current * (end - start)) / vdd
        for entry, delay, slew, reset in marks:
            found.setdefault(entry, [None, None])[0 if input_rises else 1] = Edge(delay, slew, energy, capacitance, reset)
    for entry, pair in found.items():
        if None in pair:
            raise MatchsliceError(f"{source}, bit {entry.bit}: the input moves only one way")
    return [(entry, tuple(pair)) for entry, pair in found.items()]


def analyse(path, transient, arc, vdd, source):
    """{bit: (rise Edge, fall Edge)} of a transient with one point a bit."""
    return {entry.bit: pair for entry, pair in measure(path, transient, arc, vdd, source)}
