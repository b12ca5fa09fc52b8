import math
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError
from matchslice.bench import BenchError, Slice, environment, header as bench_header, slices_in, supply
from matchslice.characterize import config, ngspice
from matchslice.characterize.dut import bit_net, node, read_dut
from matchslice.characterize.edges import LEAD, SETTLE_BASE, SETTLE_PER_FARAD, TAIL, Point
from matchslice.characterize.waves import read_wrdata

NETS = ("res", "outr", "outf")
WAVES = "psorder.txt"
RAW = "psorder.raw"

# (slew index, load index) of each bit in the characterisation grid
PLAN = ((0, 0), (2, 2), (4, 4), (0, 4))

# ms_psmux2_1_s4 joins with prefix psmux2 once it is drawn and in the bench's cell list
SLICES = {
    "ms_psbuf_2_s4": Slice("psbuf", "A", "X"),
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


def stimulus(settings, plan=PLAN):
    drives = []
    for slew_index, load_index in plan:
        if not (0 <= slew_index < len(settings.slews) and 0 <= load_index < len(settings.loads)):
            raise BenchError(f"{config.SETTINGS}: the grid has no point ({slew_index}, {load_index})")
        drives.append(Point(slew_index, load_index, settings.slews[slew_index], settings.loads[load_index]))
    longest = max(drive.ramp for drive in drives)
    slot = longest + SETTLE_BASE + SETTLE_PER_FARAD * max(drive.load for drive in drives)
    rise = LEAD + longest / 2
    return Stimulus(tuple(drives), rise, rise + slot, rise + 2 * slot - longest / 2 + TAIL)


def probes(entry, bits):
    names = []
    for bit in range(bits):
        names += [f"v({node(f'{entry.related}[{bit}]')})", f"v({node(f'{entry.output}[{bit}]')})"]
        names += [f"v(xdut.{bit_net(bit, net)})" for net in NETS]
    return names


def deck(dut, entry, stimulus, vdd, header, folder, name):
    related, outputs = dut.bits(entry.related), dut.bits(entry.output)
    held = {port: level for port, level in entry.held}
    bits = len(stimulus.drives)
    if len(related) != bits or len(outputs) != bits:
        raise BenchError(f"{dut.netlist}: {dut.name} has {len(related)} bits of {entry.related} and {len(outputs)} of "
                         f"{entry.output}, and the plan drives {bits}")
    known = {*related, *outputs, *(f"{port}[{bit}]" for port in held for bit in range(bits)), "VDD", "VSS"}
    stray = [port for port in dut.ports if port not in known]
    if stray:
        raise BenchError(f"{dut.netlist}: port {', '.join(stray)} of {dut.name} is neither driven, loaded nor held")

    lines = [f"* {name}", bench_header(header), dut.include(),
             dut.instance(), dut.supplies(vdd)]

    for bit, drive in enumerate(stimulus.drives):
        a, x = node(related[bit]), node(outputs[bit])
        edges = [(stimulus.rise, drive.ramp), (stimulus.fall, drive.ramp)]
        points = ngspice.ramp_points(0, edges, vdd) + [(stimulus.end * 2, 0.0)]
        lines.append(f"v{a} {a} 0 {ngspice.pwl(points)}")
        lines.append(f"cload_{bit} {x} 0 {drive.load:.6e}")
        for port, level in held.items():
            pin = node(f"{port}[{bit}]")
            lines.append(f"v{pin} {pin} 0 {level * vdd:g}")

    # the same vectors as text for the bench and as a raw file for the second method
    names = " ".join(probes(entry, bits))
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


def margins(waves, bit, stimulus, vdd):
    """(res rise margin, res fall margin) of one bit, in seconds. Each edge of res, outr and outf must cross half
    supply once in its own window."""
    res, outr, outf = (f"v(xdut.{bit_net(bit, net)})" for net in NETS)
    rising, falling = stimulus.windows(bit)
    half = vdd / 2
    what = f"bit {bit} after res rises"
    once(waves, res, half, True, rising, what)
    rise = once(waves, outf, half, False, rising, what) - once(waves, outr, half, False, rising, what)
    what = f"bit {bit} after res falls"
    once(waves, res, half, False, falling, what)
    fall = once(waves, outr, half, True, falling, what) - once(waves, outf, half, True, falling, what)
    return rise, fall


def read_margins(path, entry, stimulus, vdd):
    """{bit: (res rise margin, res fall margin)} from the waveform file of one run."""
    bits = len(stimulus.drives)
    try:
        waves = read_wrdata(path, probes(entry, bits))
        return {bit: margins(waves, bit, stimulus, vdd) for bit in range(bits)}
    except MatchsliceError as error:
        raise BenchError(str(error)) from None


def least(values, what="margin"):
    """The least of {bit: value}. An empty mapping, or a value that is not a finite number, is refused."""
    if not isinstance(values, dict) or not values:
        raise BenchError(f"{what}: no value to take the least of")
    for bit, value in values.items():
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise BenchError(f"{what}: bit {bit} has {value!r}, not a number")
    return min(values.values())


def figures(prefix, found):
    """Lines 'name = value' in ps: the least over the bits under the specification's names, then each bit."""
    lines = []
    for turn, edge in enumerate(("rise", "fall")):
        value = least({bit: pair[turn] for bit, pair in found.items()}, f"{prefix} res {edge} margin")
        lines.append(f"{prefix}_res_{edge}_margin_ps = {value * 1e12:.2f}")
    for bit, pair in sorted(found.items()):
        for turn, edge in enumerate(("rise", "fall")):
            lines.append(f"{prefix}_bit{bit}_res_{edge}_margin_ps = {pair[turn] * 1e12:.2f}")
    return lines


def main():
    netlist = Path(environment("SIGNOFF_NETLIST"))
    header = Path(environment("SIGNOFF_HEADER"))
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = supply()

    plan = stimulus(config.read_settings())
    for bit, drive in enumerate(plan.drives):
        print(f"# bit {bit}: input slew {drive.slew * 1e12:.0f} ps, load {drive.load * 1e15:.0f} fF")

    # one deck a slice, each in a folder of its own
    for name in slices_in(netlist, SLICES):
        entry = SLICES[name]
        dut = read_dut(netlist, name)
        job = deck(dut, entry, plan, vdd, header, folder / entry.prefix, f"psorder {name} {corner}")
        ngspice.run_one(job)
        found = read_margins(Path(job.folder) / WAVES, entry, plan, vdd)
        print("\n".join(figures(entry.prefix, found)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MatchsliceError) as error:
        sys.exit(f"psorder: error: {error}")
