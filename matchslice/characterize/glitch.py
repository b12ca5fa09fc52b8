from dataclasses import dataclass, replace

from matchslice import MatchsliceError
from matchslice.characterize import ngspice
from matchslice.characterize.dut import node
from matchslice.characterize.edges import LEAD, SETTLE_BASE, SETTLE_PER_FARAD, TAIL
from matchslice.characterize.waves import read_wrdata


# a pulse on a settled slice starts this long after the one before, and staggered bits this long after the bit below
SETTLED_PERIOD = 12e-9
STAGGER = 0.83e-9


@dataclass(frozen=True)
class Arrangement:
    """How the pulses of one deck meet the slice: in trains, each a reset-path gap after the one before, or each on a
    settled slice, and on every bit at once or each bit a stagger after the bit below."""

    name: str
    settled: bool
    staggered: bool


# the confirmation and the psglitch bench drive both; a spine moves every bit at once, so it is never staggered
TRAINS = Arrangement("trains", settled=False, staggered=False)
SETTLED = Arrangement("settled", settled=True, staggered=True)
ARRANGEMENTS = (TRAINS, SETTLED)


@dataclass(frozen=True)
class Train:
    """Pulses of one polarity on one bit: the wide reference first where there is one, then the widths under test.
    Where period is set, each pulse starts that long after the one before, and lag delays the whole train."""

    point: object
    high: bool
    widths: tuple
    reset: float
    reference: float = None
    period: float = None
    lag: float = 0.0

    def __post_init__(self):
        if self.period is not None:
            crowded = [width for width in self.pulses if width + self.gap > self.period]
            if crowded:
                raise MatchsliceError(f"a {crowded[0] * 1e12:.1f} ps pulse and its {self.gap * 1e9:.2f} ns gap do not fit a "
                                      f"period of {self.period * 1e9:.2f} ns")
        if self.lag < 0:
            raise MatchsliceError("a train cannot start before its lead")

    @property
    def pulses(self):
        return ((self.reference,) if self.reference else ()) + tuple(self.widths)

    @property
    def gap(self):
        return self.point.ramp + SETTLE_BASE + SETTLE_PER_FARAD * self.point.load + self.reset

    def starts(self):
        """The 50% time of each pulse's leading edge."""
        found, at = [], LEAD + self.point.ramp + self.lag
        for width in self.pulses:
            found.append(at)
            at += self.period or width + self.gap
        return found

    def arranged(self, arrangement, bit, spine=False):
        """The same pulses on one bit of a deck driven in arrangement."""
        return replace(self, period=SETTLED_PERIOD if arrangement.settled else None,
                       lag=bit * STAGGER if arrangement.staggered and not spine else 0.0)

    @property
    def end(self):
        return self.starts()[-1] + self.pulses[-1] + self.gap


def reference_width(point, reset, resets):
    """Wide enough that the reset path has long finished, and a full-swing pulse at any slew."""
    return resets * reset + point.ramp


def coarse_widths(reference, count, ratio):
    return tuple(reference * ratio ** step for step in range(1, count + 1))


def inner_widths(upper, lower, count):
    """count widths evenly inside a bracket, its ends left out."""
    return tuple(upper - (upper - lower) * step / (count + 1) for step in range(1, count + 1))


def confirm_widths(failing, passing):
    """Around a bracket, as psglitch runs it: widths that pass, the middle, and widths that fail, the last a step
    below the bracket. Refuses a bracket so wide that the last would not be a pulse."""
    step = passing - failing
    widths = (passing + 3 * step, passing + step, passing, (passing + failing) / 2, failing, failing - step)
    if widths[-1] <= 0:
        raise MatchsliceError(f"the bracket from {failing * 1e12:.1f} to {passing * 1e12:.1f} ps leaves the narrowest confirming "
                              f"pulse at {widths[-1] * 1e12:.1f} ps; a coarse_ratio of 0.5 or more, or a refinement, narrows it")
    return widths


def deck(dut, corner, arc, trains, name, folder, header=None, loads=None):
    """One transient, a train on each bit; a bit with no train, or past the last train, holds its inputs low so that
    no input of the netlist floats. arc is every bit's, or a list with one for each train. Where the related input is
    a spine it carries the pulses of every bit, so their trains must be the same. loads overrides the trains' loads."""
    arcs = list(arc) if isinstance(arc, (list, tuple)) else [arc] * len(trains)
    first = arcs[0]
    bits = len(dut.bits(first.output))
    if len(trains) > bits:
        raise MatchsliceError(f"{name}: {len(trains)} trains for the {bits} bits of {dut.name}")

    # a port that the netlist gives one pin is a spine, whether or not the arc says so
    ports = {first.related, *(port for mine in arcs for port, _ in mine.held)}
    spines = {port for port in ports if port in first.spines or bits > 1 and len(dut.bits(port)) == 1}

    def pin(port, bit):
        return node(port if port in spines else f"{port}[{bit}]")

    shapes = {(tuple(train.starts()), train.pulses, train.point.ramp, train.high) for train in trains}
    if first.related in spines and len(shapes) > 1:
        raise MatchsliceError(f"{name}: the trains on the spine {first.related} differ between bits")
    trains = list(trains) + [None] * (bits - len(trains))
    lines = [f"* {name}", header or ngspice.header(corner), dut.include(), dut.instance(), dut.supplies(corner.vdd)]
    end = max(train.end for train in trains if train)
    sources, held = {}, {}
    for bit, train in enumerate(trains):
        mine = arcs[bit] if train else first
        related, output = pin(mine.related, bit), node(f"{mine.output}[{bit}]")
        level = 0 if not train or train.high else 1
        edges = []
        if train:
            for start, width in zip(train.starts(), train.pulses):
                edges += [(start, train.point.ramp), (start + width, train.point.ramp)]
        if related not in sources or train:
            sources[related] = ngspice.ramp_points(level, edges, corner.vdd) + [(end * 2, level * corner.vdd)]
        load = loads[bit] if loads and train else train.point.load if train else 1e-15
        lines.append(f"cload_{bit} {output} 0 {load:.6e}")
        for port, value in mine.held:
            held_pin = pin(port, bit)
            value = value if train or port in spines else 0
            if held.get(held_pin, value) != value:
                raise MatchsliceError(f"{name}: the trains hold {held_pin} at both levels")
            held[held_pin] = value
    lines += [f"v{source} {source} 0 {ngspice.pwl(points)}" for source, points in sources.items()]
    lines += [f"v{source} {source} 0 {value * corner.vdd:g}" for source, value in held.items()]
    names = [f"v({node(f'{first.output}[{bit}]')})" for bit in range(bits)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(names),
              f"tran 10p {end + TAIL:.6e} 0 {ngspice.LONGEST_STEP:g}", f"wrdata pulses.txt {' '.join(names)}", "quit", ".endc", ".end", ""]
    return ngspice.Deck(name, folder, "\n".join(lines), ["pulses.txt"])


def output_widths(path, trains, arc, vdd, source):
    """{bit: [output width of each pulse, or None where the pulse is lost]}. arc is every bit's, or one for each train."""
    arcs = list(arc) if isinstance(arc, (list, tuple)) else [arc] * len(trains)
    waves = read_wrdata(path, [f"v({node(f'{arcs[bit].output}[{bit}]')})" for bit in range(len(trains))])
    found = {}
    for bit, train in enumerate(trains):
        if not train:
            continue
        out = f"v({node(f'{arcs[bit].output}[{bit}]')})"
        rises = arcs[bit].output_rises(train.high)
        starts = train.starts()
        widths = []
        for index, (start, width) in enumerate(zip(starts, train.pulses)):
            begin = start - train.point.ramp / 2
            stop = starts[index + 1] - train.point.ramp / 2 if index + 1 < len(starts) else train.end
            leading = waves.crossings(out, vdd / 2, rises, begin, stop)
            trailing = waves.crossings(out, vdd / 2, not rises, begin, stop)
            if not leading and not trailing:
                widths.append(None)
                continue
            if len(leading) != len(trailing) or trailing[-1] < leading[0]:
                raise MatchsliceError(f"{source}, bit {bit}: the output of the {width * 1e12:.1f} ps pulse does not come back")
            widths.append(trailing[-1] - leading[0])
        if train.reference and widths[0] is None:
            raise MatchsliceError(f"{source}, bit {bit}: the reference pulse of {train.reference * 1e12:.1f} ps is lost")
        found[bit] = widths
    return found


def offset(reference, output):
    """o(W) less W, the width change of a plain buffer, against which expansion is measured."""
    return output - reference


def expansions(widths, outputs, offset):
    """[(width, expansion or None where the pulse is lost)]."""
    return [(width, None if out is None else out - width - offset) for width, out in zip(widths, outputs)]


def excess(width, expansion, offset):
    """How far the expansion's magnitude lies past a tenth of the width. A lost pulse counts as zero wide."""
    if expansion is None:
        expansion = -width - offset
    return abs(expansion) - width / 10


def boundary(offset, samples):
    """Searching down from the widest, the width where the excess first turns positive, interpolated linearly.

    Returns (width, the index of the first failing sample), or (None, None) when every sample passes.
    Raises when the widest sample fails already."""
    samples = sorted(samples, key=lambda sample: -sample[0])
    for index, (width, expansion) in enumerate(samples):
        if excess(width, expansion, offset) > 0:
            if index == 0:
                raise MatchsliceError(f"the widest pulse under test, {width * 1e12:.1f} ps, already fails")
            upper, upper_expansion = samples[index - 1]
            above, below = excess(upper, upper_expansion, offset), excess(width, expansion, offset)
            return upper + (width - upper) * above / (above - below), index
    return None, None


@dataclass
class Search:
    """The glitch-expansion width of one arc, polarity and grid point, gathered over the stages."""

    arc: object
    point: object
    high: bool
    reset: float
    reference: float
    offset: float = None
    samples: list = None

    def add(self, train, outputs):
        if train.reference:
            self.offset = offset(train.reference, outputs[0])
            outputs = outputs[1:]
        if self.offset is None:
            raise MatchsliceError("a refinement ran before the reference pulse was measured")
        self.samples = sorted((self.samples or []) + expansions(train.widths, outputs, self.offset), key=lambda sample: -sample[0])

    @property
    def found(self):
        return boundary(self.offset, self.samples)

    @property
    def bracket(self):
        """(widest failing, narrowest passing above it), or None."""
        width, index = self.found
        return None if width is None else (self.samples[index][0], self.samples[index - 1][0])


def contenders(searches, high):
    """The searches of one polarity whose bracket may still hold the largest width."""
    bounded = [search for search in searches if search.high == high and search.bracket]
    if not bounded:
        return []
    floor = max(search.bracket[0] for search in bounded)
    return [search for search in bounded if search.bracket[1] >= floor]


def widest(searches, high):
    """The search of one polarity with the widest boundary, or None where no search found one."""
    found = [search for search in searches if search.high == high and search.found[0] is not None]
    return max(found, key=lambda search: search.found[0]) if found else None


def to_confirm(searches, high, load_index, within):
    """The searches of one polarity that the last stage runs again: the widest wherever it lies, and every one at
    load_index whose boundary lies within that share of the widest, by slew."""
    top = widest(searches, high)
    if top is None:
        return []
    floor = top.found[0] * (1 - within)
    found = [search for search in searches if search.high == high and search.found[0] is not None
             and search.point.load_index == load_index and search.found[0] >= floor]
    if all(top is not search for search in found):
        found.append(top)
    return sorted(found, key=lambda search: (search.point.slew_index, search.point.load_index, search.arc.held))


def over_confirmations(widths):
    """The index of the widest boundary in [width]."""
    if not widths:
        raise MatchsliceError("nothing was confirmed")
    return max(range(len(widths)), key=lambda index: (widths[index], -index))


def over_bits(widths):
    """The limit that holds for every bit: the widest of their boundaries. A bit with none fails."""
    if not widths:
        raise MatchsliceError("no bit was searched")
    missing = [bit for bit, width in enumerate(widths) if width is None]
    if missing:
        raise MatchsliceError(f"bit {missing[0]} passes every pulse around the boundary")
    return max(widths)
