import argparse
import os
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, edges, ngspice
from matchslice.characterize.dut import read_dut

BUILD = ROOT / "build"
SLICE = "ms_psbuf_2_s4"

# the datasheet's spread point, 60 ps and 6 fF
POINT = (1, 1)

EXTRACTIONS = ("c", "rc")

CONFIG = """kind = "cells"
kit = "sky130"

[library]
cells = ["{cell}"]
layout = "{cell}.gds"
row = false
parasitics = "c"

[[cell]]
name = "{cell}"
schematic = "{schematic}"
ports = "{ports}"
"""


def central_cell(name, path=ROOT / "signoff" / "central.toml"):
    """The slice's [[cell]] table of the central configuration."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MatchsliceError(f"{path}: cannot read the configuration ({error})") from None
    for entry in data.get("cell", []):
        if entry.get("name") == name:
            if not entry.get("schematic") or not entry.get("ports"):
                raise MatchsliceError(f"{path}: cell {name} has no schematic or ports")
            return entry
    raise MatchsliceError(f"{path}: no [[cell]] {name}")


def extract_c(name, folder, build=BUILD):
    """The slice extracted as the central run extracts it, but with parasitics "c", in a folder of its own."""
    folder = Path(folder)
    gds = Path(build) / "gds" / f"{name}.gds"
    if not gds.is_file():
        raise MatchsliceError(f"{gds} is missing; run make layout first")
    entry = central_cell(name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(gds, folder / f"{name}.gds")
    schematic = ROOT / entry["schematic"]

    # the slice's CDL includes its leaf's from the same folder
    for cdl in schematic.parent.glob("*.cdl"):
        shutil.copy(cdl, folder / cdl.name)
    (folder / "extract.toml").write_text(CONFIG.format(cell=name, schematic=schematic.name, ports=entry["ports"]))

    # signoff writes under build/ of the folder it runs in, so the rc netlist in the project stays as it is
    done = subprocess.run(["signoff", "extract", "extract.toml", name], cwd=folder, capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{name}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise MatchsliceError(f"signoff extract with parasitics c failed in {folder}:\n{(done.stdout + done.stderr)[-2000:]}")
    return netlist


def delays(found, arc):
    """Rise and fall delays of the output on each bit, in seconds."""
    rising = 0 if arc.output_rises(True) else 1
    return {bit: (pair[rising].delay, pair[1 - rising].delay) for bit, pair in sorted(found.items())}


def table(results):
    """Lines of the report: one a corner and extraction, and the rc over c ratio of the mean delays."""
    lines = ["corner  extraction  rise ps (bits 0-3)              fall ps (bits 0-3)              mean rise  mean fall  wall s"]
    for corner in sorted({corner for corner, _ in results}, key=lambda name: name != "tt"):
        means = {}
        for extraction in EXTRACTIONS:
            if (corner, extraction) not in results:
                raise MatchsliceError(f"no {extraction} result at {corner}")
            bits, seconds = results[(corner, extraction)]
            rise = [pair[0] * 1e12 for pair in bits.values()]
            fall = [pair[1] * 1e12 for pair in bits.values()]
            means[extraction] = (statistics.fmean(rise), statistics.fmean(fall))
            lines.append(f"{corner:<7} {extraction:<11} {' '.join(f'{value:7.2f}' for value in rise)}  "
                         f"{' '.join(f'{value:7.2f}' for value in fall)}  {means[extraction][0]:9.2f} "
                         f"{means[extraction][1]:9.2f} {seconds:6.1f}")
        rise_ratio = means["rc"][0] / means["c"][0]
        fall_ratio = means["rc"][1] / means["c"][1]
        lines.append(f"{corner:<7} rc / c      rise {rise_ratio:.3f}, fall {fall_ratio:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/parasitics/run.py")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    folder = BUILD / "study" / "parasitics"
    netlists = {"c": extract_c(SLICE, folder / "c"), "rc": BUILD / "extracted" / f"{SLICE}.spice"}
    cell = cell_of_slice(SLICE)
    arc = edges.arc_of(cell, cell.outputs[0], cell.reset_nets)
    settings = config.read_settings()
    point = next(p for p in edges.grid(settings) if (p.slew_index, p.load_index) == POINT)

    runs = []
    for corner in config.read_corners():
        for extraction, netlist in netlists.items():
            dut = read_dut(netlist, SLICE)
            transient = edges.Transient([point] * len(dut.bits(arc.related)))
            deck = edges.deck(dut, corner, arc, [transient], f"parasitics {corner.name} {extraction}",
                              folder / f"{corner.name}_{extraction}")
            runs.append((corner, extraction, transient, deck))
    ngspice.run([deck for *_, deck in runs], args.jobs)

    results = {}
    for corner, extraction, transient, deck in runs:
        found = edges.analyse(Path(deck.folder) / deck.outputs[0], transient, arc, corner.vdd, f"deck {deck.name}")
        results[(corner.name, extraction)] = (delays(found, arc), deck.seconds)
    print(f"# {SLICE}, A to X, input slew {point.slew * 1e12:.0f} ps, load {point.load * 1e15:.0f} fF, all bits in one transient")
    print("\n".join(table(results)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MatchsliceError as error:
        sys.exit(f"parasitics: error: {error}")
