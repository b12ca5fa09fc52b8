import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError
from matchslice.bench import load_script
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, edges, ngspice
from matchslice.characterize.dut import read_dut

BUILD = ROOT / "build"
FOLDER = BUILD / "study" / "columns"
SLICE = "ms_psbuf_2_s4"
KIT = "sky130_fd_sc_hd__buf_2"

# 60 ps input slew, the grid's second, into the loads of the first slice's review
SLEW_INDEX = 1
LOADS_FF = (10.0, 30.0)

FIGURES = (
    ("delay_rise_10", "ps"), ("delay_fall_10", "ps"), ("delay_rise_30", "ps"), ("delay_fall_30", "ps"),
    ("input_cap", "fF"), ("supply_energy_rise_10", "fJ"), ("supply_energy_fall_10", "fJ"),
)
SCALE = {"ps": 1e12, "fF": 1e15, "fJ": 1e15}


# the kitcompare bench's decks, readers and kit files, which this study shares
KITCOMPARE = load_script("kitcompare")


def build_before(commit, folder=FOLDER / "before"):
    """The slice as drawn at commit, built and signed off for drc, lvs and pex in a worktree of its own."""
    folder = Path(folder)
    if folder.exists():
        subprocess.run(["git", "worktree", "remove", "--force", str(folder)], cwd=ROOT, capture_output=True)
        shutil.rmtree(folder, ignore_errors=True)
    done = subprocess.run(["git", "worktree", "add", "--detach", str(folder), commit], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MatchsliceError(f"git worktree add {commit} failed: {done.stderr.strip()}")
    python = ROOT / ".venv" / "bin" / "python"
    steps = [
        ["make", f"PYTHON={python}", f"VENV={ROOT / '.venv' / 'installed'}", "sources", "layout", "extract"],
        ["signoff", "run", "signoff/central.toml", "--only", "drc,lvs,pex"],
    ]
    for step in steps:
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise MatchsliceError(f"{' '.join(step)} failed in {folder}:\n{(done.stdout + done.stderr)[-2000:]}")
    return folder


def signoff_figures(folder, name=SLICE):
    """Area and wiring of the slice from the central run's report in folder."""
    path = Path(folder) / "build" / "signoff" / "central" / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MatchsliceError(f"{path}: no figures ({error})") from None
    found = {}
    for figure in ("area_um2", "wiring_fF"):
        value = figures.get(f"{name}.{figure}")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise MatchsliceError(f"{path}: {name}.{figure} is {value!r}, not a positive figure")
        found[figure] = value
    return found


def wiring_fF(netlist):
    """Sum of the capacitors of an extracted netlist, in fF."""
    total = 0.0
    found = 0
    for number, line in enumerate(Path(netlist).read_text().splitlines(), start=1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise MatchsliceError(f"{netlist}:{number}: cannot read the capacitor {line.strip()!r}") from None
        total += value
        found += 1
    if not found:
        raise MatchsliceError(f"{netlist}: no capacitor")
    return total * 1e15


def measure(netlists, corner, folder, jobs):
    """{label: figures} of each netlist at one corner, every bit of a slice at each point."""
    settings = config.read_settings()
    points = {f"{load:g}": edges.Point(SLEW_INDEX, index, settings.slews[SLEW_INDEX], load * 1e-15)
              for index, load in enumerate(LOADS_FF)}
    arc = KITCOMPARE.arc_of(cell_of_slice(SLICE))
    runs = {}
    for label, (netlist, cell_name) in netlists.items():
        dut = read_dut(netlist, cell_name)
        bits = len(dut.bits(arc.related))
        runs[label] = KITCOMPARE.decks(dut, arc, points, bits, corner, ngspice.header(corner),
                                       Path(folder) / corner.name, label)
    ngspice.run([deck for found in runs.values() for deck, _ in found], jobs)
    measured = {}
    for label, found in runs.items():
        figures = KITCOMPARE.read_decks(found, arc, corner.vdd)
        measured[label] = {
            "delay_rise_10": figures["10"]["delay_rise"], "delay_fall_10": figures["10"]["delay_fall"],
            "delay_rise_30": figures["30"]["delay_rise"], "delay_fall_30": figures["30"]["delay_fall"],
            "input_cap": (figures["10"]["input_cap"] + figures["30"]["input_cap"]) / 2,
            "supply_energy_rise_10": figures["10"]["supply_energy_rise"],
            "supply_energy_fall_10": figures["10"]["supply_energy_fall"],
        }
    return measured


def lines(corner, measured, areas, wiring):
    """One line a figure: before, after and buf_2, and each slice over buf_2."""
    for label in ("before", "after", "kit"):
        if label not in measured:
            raise MatchsliceError(f"{corner}: no figures of the {label} netlist")
    found = [f"{corner:<6} {'figure':<24} {'before':>9} {'after':>9} {'buf_2':>9} {'before/buf_2':>13} {'after/buf_2':>12}"]
    rows = [(figure, unit, [measured[label][figure] * SCALE[unit] for label in ("before", "after", "kit")])
            for figure, unit in FIGURES]
    rows.append(("area_per_bit", "um2", [areas["before"], areas["after"], areas["kit"]]))
    rows.append(("wiring_per_bit", "fF", [wiring["before"], wiring["after"], wiring["kit"]]))
    for figure, unit, (before, after, kit) in rows:
        for value in (before, after, kit):
            if not (isinstance(value, (int, float)) and value > 0):
                raise MatchsliceError(f"{corner}: {figure} is {value!r}, not a positive number")
        found.append(f"{corner:<6} {figure + ' ' + unit:<24} {before:9.2f} {after:9.2f} {kit:9.2f} "
                     f"{before / kit:13.3f} {after / kit:12.3f}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/columns/run.py")
    parser.add_argument("--before", required=True, help="commit whose slice is the before case")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    before = build_before(args.before)
    after_figures = signoff_figures(ROOT)
    before_figures = signoff_figures(before)
    kit_netlist = KITCOMPARE.kit_netlist(KIT)
    kit_area = KITCOMPARE.area(KITCOMPARE.kit_lef(KIT), KIT)
    kit_wiring = wiring_fF(kit_netlist)
    bits = cell_of_slice(SLICE).slice.bits
    areas = {"before": before_figures["area_um2"] / bits, "after": after_figures["area_um2"] / bits, "kit": kit_area}
    wiring = {"before": before_figures["wiring_fF"] / bits, "after": after_figures["wiring_fF"] / bits,
              "kit": kit_wiring}
    netlists = {
        "before": (before / "build" / "extracted" / f"{SLICE}.spice", SLICE),
        "after": (BUILD / "extracted" / f"{SLICE}.spice", SLICE),
        "kit": (kit_netlist, KIT),
    }
    print(f"# {SLICE} at {args.before} (before) and as built here (after), against {KIT}; input slew "
          f"{config.read_settings().slews[SLEW_INDEX] * 1e12:.0f} ps, every bit of the slice at each point")
    for corner in config.read_corners():
        measured = measure(netlists, corner, FOLDER / "decks", args.jobs)
        print("\n".join(lines(corner.name, measured, areas, wiring)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MatchsliceError as error:
        sys.exit(f"columns: error: {error}")
