import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError, liberty
from matchslice.bench import (Case, Slice, check_ports, direction, environment, header as bench_header, is_spine,
                              slices_in, supply)
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, glitch, ngspice
from matchslice.characterize.dut import read_dut
from matchslice.characterize.edges import Arc, grid

# widths tried between the Liberty value and the reference pulse, and the short pulse's share of the Liberty value
BETWEEN = 5
SHORT = 0.7
RESULTS = "psglitch.json"
JOBS = 2
KINDS = ("high", "low")

# the points and side states of each input come from the searches in the characterisation record
SLICES = {
    "ms_psbuf_2_s4": Slice("psbuf", (Case("", "A"),)),
    "ms_psmux2_1_s4": Slice("psmux2", (Case("a0", "A0"), Case("a1", "A1"), Case("s", "S"))),
}


def widths_under_test(limit, reference, between=BETWEEN):
    """Widths from the reference pulse down to the Liberty value, spaced evenly in ratio, then the short pulse."""
    if not 0 < limit < reference:
        raise MatchsliceError(f"psglitch: the Liberty value {limit * 1e12:.1f} ps is not below the reference pulse "
                              f"of {reference * 1e12:.1f} ps")
    ratio = (limit / reference) ** (1 / (between + 1))
    return tuple(reference * ratio ** step for step in range(1, between + 1)) + (limit, SHORT * limit)


def settled_widths(limit, reference):
    """On a settled slice, after the reference pulse, the Liberty value and the short pulse alone."""
    return widths_under_test(limit, reference)[-2:]


def disturbance(width, expansion, offset):
    """The output width's error over the input width, a lost pulse counting as zero wide."""
    if expansion is None:
        expansion = -width - offset
    return abs(expansion) / width


def worst(values, pick):
    """The greatest (pick=max) or least (pick=min) of {where: figure}; an empty or unreadable set fails."""
    if not isinstance(values, dict) or not values:
        raise MatchsliceError("psglitch: no figure to choose from")
    for where, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MatchsliceError(f"psglitch: {where} has no number ({value!r})")
    if pick not in (max, min):
        raise MatchsliceError("psglitch: pick is max or min")
    return pick(values.values())


def limits(library, cell, port, bits, spine=False):
    """{bit: (min_pulse_width_high, min_pulse_width_low)} in seconds, read back from the Liberty file. A spine is
    one pin with one pair of values for every bit."""
    pins = liberty.pins(library.one("cell", cell))
    found = {}
    for bit in range(bits):
        name = port if spine else f"{port}[{bit}]"
        pin = pins.get(name)
        if pin is None:
            raise MatchsliceError(f"psglitch: {cell} has no pin {name} in the library")
        found[bit] = tuple(pin.number(f"min_pulse_width_{kind}") * 1e-9 for kind in KINDS)
    return found


@dataclass(frozen=True)
class Condition:
    """A grid point and side state at which the pulses of one input and polarity are driven, with the reference pulse
    and reset delay of the search there. sets marks the one whose confirmation set the Liberty value."""

    point: object
    reference: float
    reset: float
    held: tuple
    sets: bool = False

    def name(self, several):
        """The folder of the condition, with the side state where the input was searched in more than one."""
        slew = f"slew{round(self.point.slew * 1e12)}"
        if not several:
            return slew
        return "_".join([slew] + [f"{port.lower()}{'hi' if level else 'lo'}" for port, level in self.held])


@dataclass(frozen=True)
class Run:
    arrangement: object
    kind: str
    condition: Condition
    arc: object
    trains: list
    deck: object
    bounds: dict


def usable(entry, points):
    """(point, reference, reset, held) of a record entry that names a grid point; raises ValueError otherwise."""
    point = points[(entry["slew_index"], entry["load_index"])]
    reference, reset, held = float(entry["reference"]), float(entry["reset"]), entry["held"]
    if not (math.isfinite(reference) and math.isfinite(reset) and reference > 0 and reset > 0):
        raise ValueError
    if not isinstance(held, dict) or not all(isinstance(name, str) and level in (0, 1) and not isinstance(level, bool)
                                             for name, level in held.items()):
        raise ValueError
    return point, reference, reset, tuple((name, int(level)) for name, level in held.items())


def conditions(record, port, kind, settings):
    """Where the pulses of one input and polarity are driven: first the point and side state that set the Liberty
    value, then every other search at the heaviest load of the grid that found a boundary, by slew."""
    points = {(point.slew_index, point.load_index): point for point in grid(settings)}
    heaviest = len(settings.loads) - 1
    try:
        entry = record["glitch"][port][kind]
        found = [Condition(*usable(entry, points), sets=True)]
        searches = entry["searches"]
        if not isinstance(searches, list):
            raise TypeError
        for search in searches:
            width = search["width"]
            if width is not None and (isinstance(width, bool) or not isinstance(width, (int, float))
                                      or not math.isfinite(width) or width <= 0):
                raise ValueError
            condition = Condition(*usable(search, points))
            if width is None or condition.point.load_index != heaviest:
                continue
            if (condition.point, condition.held) not in [(mine.point, mine.held) for mine in found]:
                found.append(condition)
    except (KeyError, TypeError, ValueError):
        raise MatchsliceError(f"psglitch: the characterisation record has no usable glitch.{port}.{kind} entry") from None
    return found[:1] + sorted(found[1:], key=lambda condition: (condition.point.slew_index, condition.held))


def prepare(dut, function, corner, header, case, library, record, settings, folder, prefix):
    """[Run] of one input: each polarity at every condition, every bit against its own Liberty value, in trains and on
    a settled slice. The trains on a spine are alike, and glitch.deck drives them from one source."""
    bits = len(dut.bits(case.output))
    spine = is_spine(dut, case.related, bits)
    bounds = limits(library, dut.name, case.related, bits, spine)
    found = []
    for index, kind in enumerate(KINDS):
        every = conditions(record, case.related, kind, settings)
        several = len({condition.held for condition in every}) > 1
        for condition in every:
            side = Case(case.label, case.related, case.output, condition.held)
            check_ports(dut, side, bits)
            sense = "positive_unate" if direction(function, side, 0) else "negative_unate"
            arc = Arc(case.related, case.output, sense, condition.held)
            for arrangement in glitch.ARRANGEMENTS:
                pick = widths_under_test if arrangement is glitch.TRAINS else settled_widths
                trains = [glitch.Train(condition.point, kind == "high", pick(bounds[bit][index], condition.reference),
                                       condition.reset, condition.reference).arranged(arrangement, bit, spine) for bit in range(bits)]
                where = condition.name(several)
                name = f"psglitch {'_'.join(part for part in (prefix, case.label) if part)} {arrangement.name} {kind} {where}"
                deck = glitch.deck(dut, corner, arc, trains, name, Path(folder, case.label, arrangement.name, kind, where),
                                   header=header)
                found.append(Run(arrangement, kind, condition, arc, trains, deck, bounds))
    return found


def read(kind, arc, trains, deck, bounds, vdd):
    """{"excess": {bit: s}, "disturbance": {bit: ratio}, "limit": {bit: s}} and the rows for the record."""
    index = KINDS.index(kind)
    outputs = glitch.output_widths(Path(deck.folder) / "pulses.txt", trains, arc, vdd, f"psglitch {deck.name}")
    result, rows = {"excess": {}, "disturbance": {}, "limit": {}}, {}
    for bit, train in enumerate(trains):
        offset = glitch.offset(train.reference, outputs[bit][0])
        samples = glitch.expansions(train.widths, outputs[bit][1:], offset)
        kept, short = samples[:-1], samples[-1]
        result["excess"][bit] = max(glitch.excess(width, expansion, offset) for width, expansion in kept)
        result["disturbance"][bit] = disturbance(short[0], short[1], offset)
        result["limit"][bit] = bounds[bit][index]
        rows[bit] = {"offset": offset, "samples": samples, "limit": bounds[bit][index], "lag": train.lag}
    point = trains[0].point
    entry = {"slew_index": point.slew_index, "load_index": point.load_index, "reference": trains[0].reference,
             "reset": trains[0].reset, "period": trains[0].period, "held": dict(arc.held), "bits": rows}
    return result, entry


def over_conditions(measured):
    """One input and polarity's result from [(Condition, read's result)]: each bit's greatest excess over every
    condition and its disturbance where the Liberty value was set, and under "slews" the worst bit's excess at each
    slew in ps."""
    setting = [result for condition, result in measured if condition.sets]
    if len(setting) != 1:
        raise MatchsliceError(f"psglitch: {len(setting)} results where the Liberty value was set, not one")
    bits = set(setting[0]["limit"])
    if any(set(result["excess"]) != bits for _, result in measured):
        raise MatchsliceError("psglitch: the conditions of one input do not cover the same bits")
    at_slew = {}
    for index, (condition, result) in enumerate(measured):
        at_slew.setdefault(round(condition.point.slew * 1e12), {}).update(
            {f"condition {index} bit {bit}": value for bit, value in result["excess"].items()})
    excess = {bit: worst({f"condition {index} bit {bit}": result["excess"][bit] for index, (_, result) in enumerate(measured)}, max)
              for bit in sorted(bits)}
    return {"excess": excess, "disturbance": dict(setting[0]["disturbance"]), "limit": dict(setting[0]["limit"]),
            "slews": {slew: worst(values, max) for slew, values in at_slew.items()}}


def prefix_of(prefix, arrangement):
    """Figures in trains keep the specification's names, and those of another arrangement carry its name."""
    return prefix if arrangement is glitch.TRAINS else f"{prefix}_{arrangement.name}"


def figures(prefix, results):
    """{name: value} from {case label: {kind: over_conditions' result}}: each bit, each slew, each labelled case's
    worst, and the worst over every case and bit under the specification's names. Excess is in ps, disturbance a
    ratio."""
    if not isinstance(results, dict) or not results:
        raise MatchsliceError(f"psglitch: {prefix}: no input was measured")
    found, overall = {}, {}
    for kind in KINDS:
        every = {"excess": {}, "disturbance": {}}
        for label, kinds in results.items():
            start = "_".join(part for part in (prefix, label) if part)
            try:
                result = kinds[kind]
                excess, spoilt, bound, slews = result["excess"], result["disturbance"], result["limit"], result["slews"]
            except (KeyError, TypeError):
                raise MatchsliceError(f"psglitch: {start} has no {kind} result") from None
            if not isinstance(excess, dict) or not isinstance(spoilt, dict) or not isinstance(bound, dict) \
                    or set(excess) != set(spoilt) or set(excess) != set(bound):
                raise MatchsliceError(f"psglitch: {start} {kind}: the excess, disturbance and limit do not cover the same bits")
            excess = {f"{start} {kind} bit {bit}": value for bit, value in sorted(excess.items())}
            spoilt = {f"{start} {kind} bit {bit}": value for bit, value in sorted(spoilt.items())}
            worst_excess, least_disturbance = worst(excess, max), worst(spoilt, min)
            for bit in sorted(bound):
                found[f"{start}_{kind}_excess_bit{bit}_ps"] = excess[f"{start} {kind} bit {bit}"] * 1e12
                found[f"{start}_{kind}_disturbance_bit{bit}"] = spoilt[f"{start} {kind} bit {bit}"]
                found[f"{start}_{kind}_limit_bit{bit}_ps"] = bound[bit] * 1e12
            if not isinstance(slews, dict) or not slews:
                raise MatchsliceError(f"psglitch: {start} {kind}: no slew was driven")
            for slew in sorted(slews):
                found[f"{start}_{kind}_excess_slew{slew}_ps"] = worst({f"{start} {kind} at {slew} ps": slews[slew]}, max) * 1e12
            if label:
                found[f"{start}_{kind}_excess_at_mpw_ps"] = worst_excess * 1e12
                found[f"{start}_{kind}_disturbance_at_0p7"] = least_disturbance
            every["excess"] |= excess
            every["disturbance"] |= spoilt
        overall[f"{prefix}_{kind}_excess_at_mpw_ps"] = worst(every["excess"], max) * 1e12
        overall[f"{prefix}_{kind}_disturbance_at_0p7"] = worst(every["disturbance"], min)
    return found | overall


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
    figures_found, saved = {}, {}
    for name in present:
        entry = SLICES[name]
        dut = read_dut(netlist, name)
        cell = cell_of_slice(name)
        record_path = ROOT / "build" / "char" / corner.name / f"{name}.json"
        try:
            record = json.loads(record_path.read_text())
        except (OSError, ValueError) as error:
            raise MatchsliceError(f"psglitch: cannot read {record_path} ({error}); run make first") from None

        # every input, polarity, condition and arrangement of the slice in one pool of runs
        runs = []
        for case in entry.cases:
            runs += [(case, run) for run in prepare(dut, cell.function(case.output), corner, header, case, library, record,
                                                    settings, folder / entry.prefix, entry.prefix)]
        ngspice.run([run.deck for _, run in runs], JOBS)

        measured, saved[name] = {}, {}
        for case, run in runs:
            result, kept = read(run.kind, run.arc, run.trains, run.deck, run.bounds, corner.vdd)
            measured.setdefault(run.arrangement, {}).setdefault(case.label, {}).setdefault(run.kind, []).append((run.condition, result))
            saved[name].setdefault(run.arrangement.name, {}).setdefault(case.related, {}).setdefault(run.kind, []).append(kept | {"sets": run.condition.sets})
        for arrangement, cases in measured.items():
            found = {label: {kind: over_conditions(every) for kind, every in kinds.items()} for label, kinds in cases.items()}
            figures_found |= figures(prefix_of(entry.prefix, arrangement), found)
    (folder / RESULTS).write_text(json.dumps({"corner": corner.name, "slices": saved}, indent=1) + "\n")
    for name, value in figures_found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MatchsliceError as error:
        sys.exit(f"error: {error}")
