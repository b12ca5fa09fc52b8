import math
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError
from matchslice.bench import (BenchError, Case, Slice, check_ports, direction, environment, header as bench_header,
                              held_sources, is_spine, pins, slices_in, supply)
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, ngspice
from matchslice.characterize.dut import bit_net, node, read_dut
from matchslice.characterize.edges import LEAD, SETTLE_BASE, SETTLE_PER_FARAD, TAIL, Point
from matchslice.characterize.waves import read_wrdata

NETS = ("res", "outr", "outf")
EDGES = ("rise", "fall")
WAVES = "psorder.txt"
RAW = "psorder.raw"
JOBS = 2

# (slew index, load index) of each bit in the characterisation grid
PLAN = ((0, 0), (2, 2), (4, 4), (0, 4))

# a spine ramps once for every bit, so it takes one slew, the grid's fastest; the bits keep their loads
SPINE_SLEW = 0

# A0 and A1 each move X with the other data input low on even bits and high on odd ones, so that each side state
# meets the heaviest load. S moves X with A0 and A1 apart, both ways round.
SIDE = (0, 1, 0, 1)
SLICES = {
    "ms_psbuf_2_s4": Slice("psbuf", (Case("", "A"),)),
    "ms_psmux2_1_s4": Slice("psmux2", (
        Case("a0", "A0", held=(("S", 0), ("A1", SIDE))),
        Case("a1", "A1", held=(("S", 1), ("A0", SIDE))),
        Case("s_a1high", "S", held=(("A0", 0), ("A1", 1))),
        Case("s_a0high", "S", held=(("A0", 1), ("A1", 0))),
    )),
}


@dataclass(frozen=True)
class Stimulus:
    """Every bit's input rises with its 50% point at rise and falls with it at fall, each on its own ramp."""

    drives: tuple
    rise: float
    fall: float
    end: float

    def windows(self, bit):
        """(rise window, fall window) of one bit, split where its input starts to fall."""
        split = self.fall - self.drives[bit].ramp / 2
        return (0.0, split), (split, self.end)


def stimulus(settings, plan=PLAN, spine=False):
    if spine:
        plan = tuple((SPINE_SLEW, load_index) for _, load_index in plan)
    drives = []
    for slew_index, load_index in plan:
        if not (0 <= slew_index < len(settings.slews) and 0 <= load_index < len(settings.loads)):
            raise BenchError(f"{config.SETTINGS}: the grid has no point ({slew_index}, {load_index})")
        drives.append(Point(slew_index, load_index, settings.slews[slew_index], settings.loads[load_index]))
    longest = max(drive.ramp for drive in drives)
    slot = longest + SETTLE_BASE + SETTLE_PER_FARAD * max(drive.load for drive in drives)
    rise = LEAD + longest / 2
    return Stimulus(tuple(drives), rise, rise + slot, rise + 2 * slot - longest / 2 + TAIL)


def inner_probes(bits):
    return [f"v(xdut.{bit_net(bit, net)})" for bit in range(bits) for net in NETS]


def deck(dut, case, stimulus, vdd, header, folder, name):
    bits = len(stimulus.drives)
    related, outputs = pins(dut, case.related, bits), pins(dut, case.output, bits)
    if is_spine(dut, case.related, bits) and len({drive.ramp for drive in stimulus.drives}) != 1:
        raise BenchError(f"{dut.name}: {case.related} is one pin for every bit and cannot take {bits} ramps")
    check_ports(dut, case, bits)
    held = held_sources(dut, case, bits, vdd)

    lines = [f"* {name}", bench_header(header), dut.include(), dut.instance(), dut.supplies(vdd)]
    names = []
    for bit, drive in enumerate(stimulus.drives):
        a, x = node(related[bit]), node(outputs[bit])
        if f"v({a})" not in names:
            edges = [(stimulus.rise, drive.ramp), (stimulus.fall, drive.ramp)]
            points = ngspice.ramp_points(0, edges, vdd) + [(stimulus.end * 2, 0.0)]
            lines.append(f"v{a} {a} 0 {ngspice.pwl(points)}")
            names.append(f"v({a})")
        lines.append(f"cload_{bit} {x} 0 {drive.load:.6e}")
        names += [f"v({x})", *(f"v(xdut.{bit_net(bit, net)})" for net in NETS)]
    lines += held

    # the same vectors as text for the bench and as a raw file for the second method
    names = " ".join(names)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {names}",
              f"tran 1p {stimulus.end:.6e} 0 20p", f"wrdata {WAVES} {names}", f"write {RAW} {names}",
              "quit", ".endc", ".end", ""]
    return ngspice.Deck(name, folder, "\n".join(lines), [WAVES, RAW])


def once(waves, name, level, rising, window, what):
    found = waves.crossings(name, level, rising, *window)
    against = waves.crossings(name, level, not rising, *window)
    if len(found) != 1 or against:
        edge = "rises" if rising else "falls"
        raise BenchError(f"{waves.source}: {what}, {name} crosses half supply {len(found)} times as it {edge} and "
                         f"{len(against)} times against it between {window[0] * 1e9:.3f} and {window[1] * 1e9:.3f} ns")
    return found[0]


def margins(waves, bit, stimulus, vdd, rises_first=True):
    """(res rise margin, res fall margin) of one bit, in seconds. Each edge of res, outr and outf must cross half
    supply once in its own window. res follows X, so it falls first where the input's rise takes X down."""
    res, outr, outf = (f"v(xdut.{bit_net(bit, net)})" for net in NETS)
    rising, falling = stimulus.windows(bit) if rises_first else stimulus.windows(bit)[::-1]
    half = vdd / 2
    what = f"bit {bit} after res rises"
    once(waves, res, half, True, rising, what)
    rise = once(waves, outf, half, False, rising, what) - once(waves, outr, half, False, rising, what)
    what = f"bit {bit} after res falls"
    once(waves, res, half, False, falling, what)
    fall = once(waves, outr, half, True, falling, what) - once(waves, outf, half, True, falling, what)
    return rise, fall


def read_margins(path, stimulus, vdd, rises_first=None):
    """{bit: (res rise margin, res fall margin)} from the waveform file of one run. rises_first holds, for each bit,
    whether X rises as the input first rises; by default every bit's does."""
    bits = len(stimulus.drives)
    rises_first = rises_first or (True,) * bits
    try:
        waves = read_wrdata(path, inner_probes(bits))
        return {bit: margins(waves, bit, stimulus, vdd, rises_first[bit]) for bit in range(bits)}
    except MatchsliceError as error:
        raise BenchError(str(error)) from None


def least(values, what="margin"):
    """The least of {where: value}. An empty mapping, or a value that is not a finite number, is refused."""
    if not isinstance(values, dict) or not values:
        raise BenchError(f"{what}: no value to take the least of")
    for where, value in values.items():
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise BenchError(f"{what}: {where} has {value!r}, not a number")
    return min(values.values())


def figure(*parts):
    return "_".join(part for part in parts if part)


def figures(prefix, found):
    """Lines 'name = value' in ps from {case label: {bit: (rise margin, fall margin)}}. The least over every case and
    bit comes first under the specification's names, then the least of each labelled case, then each bit."""
    if not isinstance(found, dict) or not found:
        raise BenchError(f"{prefix}: no case was measured")
    lines, cases = [], []
    for turn, edge in enumerate(EDGES):
        every = {}
        for label, bits in found.items():
            if not isinstance(bits, dict):
                raise BenchError(f"{figure(prefix, label)} res {edge} margin: no bits")
            values = {f"bit {bit}": pair[turn] for bit, pair in bits.items()}
            value = least(values, f"{figure(prefix, label)} res {edge} margin")
            if label:
                cases.append(f"{figure(prefix, label, 'res', edge, 'margin_ps')} = {value * 1e12:.2f}")
            every |= {f"{label} {where}".strip(): margin for where, margin in values.items()}
        lines.append(f"{figure(prefix, 'res', edge, 'margin_ps')} = {least(every, f'{prefix} res {edge} margin') * 1e12:.2f}")
    lines += cases
    for label, bits in found.items():
        for bit, pair in sorted(bits.items()):
            for turn, edge in enumerate(EDGES):
                lines.append(f"{figure(prefix, label, f'bit{bit}', 'res', edge, 'margin_ps')} = {pair[turn] * 1e12:.2f}")
    return lines


def case_folder(folder, entry, case):
    return Path(folder) / entry.prefix / case.label if case.label else Path(folder) / entry.prefix


def main():
    netlist = Path(environment("SIGNOFF_NETLIST"))
    header = Path(environment("SIGNOFF_HEADER"))
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = supply()

    settings = config.read_settings()
    plan = stimulus(settings)
    for bit, drive in enumerate(plan.drives):
        print(f"# bit {bit}: input slew {drive.slew * 1e12:.0f} ps, load {drive.load * 1e15:.0f} fF")

    # every case of a slice in a deck of its own
    for name in slices_in(netlist, SLICES):
        entry = SLICES[name]
        dut = read_dut(netlist, name)
        cell = cell_of_slice(name)
        runs = []
        for case in entry.cases:
            spine = is_spine(dut, case.related, len(PLAN))
            timing = stimulus(settings, spine=spine)
            if spine:
                print(f"# {entry.prefix} {case.label}: {case.related} ramps once for every bit at "
                      f"{timing.drives[0].slew * 1e12:.0f} ps input slew")
            rises = tuple(direction(cell.function(case.output), case, bit) for bit in range(len(PLAN)))
            job = deck(dut, case, timing, vdd, header, case_folder(folder, entry, case),
                       f"psorder {figure(name, case.label)} {corner}")
            runs.append((case, timing, rises, job))
        ngspice.run([job for *_, job in runs], JOBS)
        found = {case.label: read_margins(Path(job.folder) / WAVES, timing, vdd, rises) for case, timing, rises, job in runs}
        print("\n".join(figures(entry.prefix, found)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MatchsliceError) as error:
        sys.exit(f"psorder: error: {error}")
