import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError, liberty
from matchslice.bench import Slice, environment, header as bench_header, slices_in, supply
from matchslice.characterize import config, glitch, ngspice
from matchslice.characterize.dut import read_dut
from matchslice.characterize.edges import Arc, grid

# widths tried between the Liberty value and the reference pulse, and the short pulse's share of the Liberty value
BETWEEN = 5
SHORT = 0.7
RESULTS = "psglitch.json"

# ms_psmux2_1_s4 joins with prefix psmux2 once it is drawn and in the bench's cell list
SLICES = {
    "ms_psbuf_2_s4": Slice("psbuf", "A", "X"),
}


def widths_under_test(limit, reference, between=BETWEEN):
    """Widths from the reference pulse down to the Liberty value, spaced evenly in ratio, then the short pulse."""
    if not 0 < limit < reference:
        raise MatchsliceError(f"psglitch: the Liberty value {limit * 1e12:.1f} ps is not below the reference pulse "
                              f"of {reference * 1e12:.1f} ps")
    ratio = (limit / reference) ** (1 / (between + 1))
    return tuple(reference * ratio ** step for step in range(1, between + 1)) + (limit, SHORT * limit)


def disturbance(width, expansion, offset):
    """The output width's error over the input width, a lost pulse counting as zero wide."""
    if expansion is None:
        expansion = -width - offset
    return abs(expansion) / width


def worst(values, pick):
    """The greatest (pick=max) or least (pick=min) of {bit: figure}; an empty or unreadable set fails."""
    if not isinstance(values, dict) or not values:
        raise MatchsliceError("psglitch: no figure to choose from")
    for bit, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MatchsliceError(f"psglitch: bit {bit} has no number ({value!r})")
    if pick not in (max, min):
        raise MatchsliceError("psglitch: pick is max or min")
    return pick(values.values())


def limits(library, cell, port, bits):
    """{bit: (min_pulse_width_high, min_pulse_width_low)} in seconds, read back from the Liberty file."""
    pins = liberty.pins(library.one("cell", cell))
    found = {}
    for bit in range(bits):
        pin = pins.get(f"{port}[{bit}]")
        if pin is None:
            raise MatchsliceError(f"psglitch: {cell} has no pin {port}[{bit}] in the library")
        found[bit] = tuple(pin.number(f"min_pulse_width_{kind}") * 1e-9 for kind in ("high", "low"))
    return found


def conditions(record, kind, settings):
    """The grid point, reference pulse and reset delay at which the characteriser set the limit of one polarity."""
    try:
        entry = record["glitch"][kind]
        point = next(point for point in grid(settings)
                     if (point.slew_index, point.load_index) == (entry["slew_index"], entry["load_index"]))
        return point, float(entry["reference"]), float(entry["reset"])
    except (KeyError, TypeError, ValueError, StopIteration):
        raise MatchsliceError(f"psglitch: the characterisation record has no usable glitch.{kind} entry") from None


def measure(dut, corner, header, entry, bounds, record, settings, folder, jobs=2):
    """Both polarities on every bit at the point that set each limit. Returns the figures and the trains' record."""
    arc = Arc(entry.related, entry.output, held=entry.held)
    bits = len(bounds)
    decks, trains = [], {}
    for index, kind in enumerate(("high", "low")):
        point, reference, reset = conditions(record, kind, settings)
        trains[kind] = [glitch.Train(point, kind == "high", widths_under_test(bounds[bit][index], reference), reset, reference)
                        for bit in range(bits)]
        decks.append(glitch.deck(dut, corner, arc, trains[kind], f"psglitch {entry.prefix} {kind}", Path(folder) / kind,
                                 header=header))
    ngspice.run(decks, jobs)

    figures, record_out = {}, {}
    for deck, kind in zip(decks, ("high", "low")):
        outputs = glitch.output_widths(Path(deck.folder) / "pulses.txt", trains[kind], arc, corner.vdd, f"psglitch {kind}")
        excesses, disturbances, rows = {}, {}, {}
        for bit, train in enumerate(trains[kind]):
            offset = glitch.offset(train.reference, outputs[bit][0])
            samples = glitch.expansions(train.widths, outputs[bit][1:], offset)
            kept, short = samples[:-1], samples[-1]
            excesses[bit] = max(glitch.excess(width, expansion, offset) for width, expansion in kept)
            disturbances[bit] = disturbance(short[0], short[1], offset)
            rows[bit] = {"offset": offset, "samples": samples, "limit": bounds[bit][0 if kind == "high" else 1]}
            figures[f"{entry.prefix}_{kind}_excess_bit{bit}_ps"] = excesses[bit] * 1e12
            figures[f"{entry.prefix}_{kind}_disturbance_bit{bit}"] = disturbances[bit]
            figures[f"{entry.prefix}_{kind}_limit_bit{bit}_ps"] = rows[bit]["limit"] * 1e12
        figures[f"{entry.prefix}_{kind}_excess_at_mpw_ps"] = worst(excesses, max) * 1e12
        figures[f"{entry.prefix}_{kind}_disturbance_at_0p7"] = worst(disturbances, min)
        point = trains[kind][0].point
        record_out[kind] = {"slew_index": point.slew_index, "load_index": point.load_index, "reference": trains[kind][0].reference,
                            "reset": trains[kind][0].reset, "bits": rows}
    return figures, record_out


def main():
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    header = bench_header(environment("SIGNOFF_HEADER"))
    settings = config.read_settings()
    corners = {corner.name: corner for corner in config.read_corners()}
    corner = corners.get(environment("SIGNOFF_CORNER"))
    if corner is None:
        raise MatchsliceError(f"psglitch: no corner {environment('SIGNOFF_CORNER')} in {config.CORNERS}")
    if abs(supply() - corner.vdd) > 1e-6:
        raise MatchsliceError(f"psglitch: signoff runs at {supply()} V, the corner has {corner.vdd} V")
    present = slices_in(netlist, SLICES)
    library = liberty.read(ROOT / "build" / "lib" / f"{settings.library_name(corner)}.lib")
    figures, saved = {}, {}
    for name in present:
        entry = SLICES[name]
        dut = read_dut(netlist, name)
        bits = len(dut.bits(entry.related))
        record_path = ROOT / "build" / "char" / corner.name / f"{name}.json"
        try:
            record = json.loads(record_path.read_text())
        except (OSError, ValueError) as error:
            raise MatchsliceError(f"psglitch: cannot read {record_path} ({error}); run make first") from None
        bounds = limits(library, name, entry.related, bits)
        found, saved[name] = measure(dut, corner, header, entry, bounds, record, settings, folder / entry.prefix)
        figures |= found
    (folder / RESULTS).write_text(json.dumps({"corner": corner.name, "slices": saved}, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MatchsliceError as error:
        sys.exit(f"error: {error}")
