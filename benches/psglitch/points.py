import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError, liberty
from matchslice.bench import load_script
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, glitch, ngspice
from matchslice.characterize.dut import read_dut
from matchslice.characterize.edges import grid

bench = load_script("psglitch")
FOLDER = ROOT / "build" / "study" / "glitch_points"


def searched_slews(record, port, settings):
    """Slew indices at the load of each polarity's Liberty value where that polarity's own search, in the side state
    that set the value, found a boundary."""
    found = set()
    for kind in bench.KINDS:
        try:
            entry = record["glitch"][port][kind]
            for search in entry["searches"]:
                if search["width"] is not None and search["load_index"] == entry["load_index"] and search["held"] == entry["held"]:
                    found.add(int(search["slew_index"]))
        except (KeyError, TypeError, ValueError):
            raise MatchsliceError(f"glitch points: the characterisation record has no usable glitch.{port}.{kind} searches") from None
    if not found or not found <= set(range(len(settings.slews))):
        raise MatchsliceError(f"glitch points: no searched slew of {port} lies on the grid")
    return sorted(found)


def moved(record, port, slew_index, settings):
    """A copy of the record with both polarities of one input at another slew, each reference pulse sized again for
    that slew's ramp."""
    found = json.loads(json.dumps(record))
    for kind in bench.KINDS:
        entry = found["glitch"][port][kind]
        point = next(point for point in grid(settings) if (point.slew_index, point.load_index) == (slew_index, entry["load_index"]))
        entry["slew_index"] = slew_index
        entry["reference"] = glitch.reference_width(point, entry["reset"], settings.glitch.reference_resets)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/psglitch/points.py")
    parser.add_argument("--corner", action="append", help="corner names (default: every corner of the specification)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    settings = config.read_settings()
    corners = [corner for corner in config.read_corners() if not args.corner or corner.name in args.corner]
    runs = []
    for corner in corners:
        library = liberty.read(ROOT / "build" / "lib" / f"{settings.library_name(corner)}.lib")
        for name, entry in bench.SLICES.items():
            dut = read_dut(ROOT / "build" / "extracted" / f"{name}.spice", name)
            record = json.loads((ROOT / "build" / "char" / corner.name / f"{name}.json").read_text())
            function = cell_of_slice(name).function("X")
            for case in entry.cases:
                own = {kind: record["glitch"][case.related][kind]["slew_index"] for kind in bench.KINDS}
                for slew in searched_slews(record, case.related, settings):
                    folder = FOLDER / corner.name / name / f"slew{slew}"
                    for arrangement, kind, arc, trains, deck, bounds in bench.prepare(
                            dut, function, corner, ngspice.header(corner), case, library, moved(record, case.related, slew, settings),
                            settings, folder, entry.prefix):
                        runs.append((corner, name, case, slew, own[kind] == slew, arrangement, kind, arc, trains, deck, bounds))
    ngspice.run([run[9] for run in runs], args.jobs)

    print("corner slice input polarity slew arrangement excess_ps least_disturbance")
    for corner, name, case, slew, own, arrangement, kind, arc, trains, deck, bounds in runs:
        result, _ = bench.read(kind, arc, trains, deck, bounds, corner.vdd)
        excess = bench.worst({bit: value * 1e12 for bit, value in result["excess"].items()}, max)
        least = bench.worst(result["disturbance"], min)
        slew_ps = settings.slews[slew] * 1e12
        print(f"{corner.name} {name} {case.related} {kind} {slew_ps:.0f}{'*' if own else ''} {arrangement.name} {excess:.2f} {least:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MatchsliceError as error:
        sys.exit(f"error: {error}")
