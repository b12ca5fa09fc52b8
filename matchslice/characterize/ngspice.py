import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from matchslice import MatchsliceError

# the options that signoff's arcs check simulates with, so that both see the same waveforms
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# the glitch search brackets each width with ngspice's default trtol, and its confirmation, which sets
# the published width, runs with OPTIONS as the psglitch bench does (doc/ci_budget.rst, glitch search settings)
SEARCH_OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# longest step, through quiet stretches; against 50 ps it moved no delay by 0.02 ps and no slew by 0.1 ps
LONGEST_STEP = 200e-12

# a deck that runs longer than this has hung; the run fails
HUNG_MINUTES = 30

FAILURES = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
    r"unable to open|singular matrix|could not find a valid modelname|undefined parameter|"
    r"too (few|many) parameters for subcircuit|measure .* failed",
    re.I | re.M,
)


def models(corner, pdk_root=None):
    """The kit's combined model section of the corner, with its res and cap corner swapped in as signoff does."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = list(_section(library, corner.process))
    text = "\n".join(lines)

    # the kit pairs its passive corners with typical transistors only
    if corner.res != "typ" or corner.cap != "typ":
        if "res_nom" not in text:
            raise MatchsliceError(f"{library}: section {corner.process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text + "\n"


def _section(path, name):
    try:
        text = path.read_text()
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read the device models ({error.strerror})") from None
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise MatchsliceError(f"{path}: no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, options=OPTIONS):
    return f"{models(corner)}.temp {corner.temp:g}\n.option {options}\n"


@dataclass
class Deck:
    """One ngspice run in a folder of its own. outputs are the files that it must write."""

    name: str
    folder: Path
    text: str
    outputs: list = field(default_factory=list)
    log: str = ""
    seconds: float = 0.0


def run_one(deck):
    if shutil.which("ngspice") is None:
        raise MatchsliceError("ngspice not found on PATH")
    folder = Path(deck.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in deck.outputs:
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck.text)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=HUNG_MINUTES * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise MatchsliceError(f"deck {deck.name}: ngspice ran past {HUNG_MINUTES} minutes; see {folder}") from None
    deck.seconds = time.monotonic() - start
    deck.log = done.stdout + done.stderr
    (folder / "deck.log").write_text(deck.log)
    problem = FAILURES.search(deck.log)
    if done.returncode != 0 or problem:
        what = problem[0].strip() if problem else f"exit code {done.returncode}"
        raise MatchsliceError(f"deck {deck.name}: ngspice failed ({what}); see {folder / 'deck.log'}")
    missing = [name for name in deck.outputs if not (folder / name).is_file()]
    if missing:
        raise MatchsliceError(f"deck {deck.name}: ngspice wrote no {', '.join(missing)}; see {folder / 'deck.log'}")
    return deck


def run(decks, jobs=None):
    """Run decks in a pool, one ngspice process with one thread a core. The first failure stops the run."""
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(decks) or 1))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, deck) for deck in decks]
        try:
            return [future.result() for future in futures]
        except MatchsliceError:
            for future in futures:
                future.cancel()
            raise


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + ")"


def ramp_points(level, edges, vdd):
    """PWL points of a signal that starts at level and flips at each (time of its 50% crossing, full ramp).

    Ramps that overlap add and are clipped to the rails, so a pulse narrower than its ramp keeps its 50%
    crossings and does not reach the far rail."""
    edges = sorted(edges)
    if not edges:
        return [(0.0, level * vdd)]
    if edges[0][0] - edges[0][1] / 2 <= 0:
        raise MatchsliceError(f"edge at {edges[0][0] * 1e9:.4f} ns starts before the run")
    signs = [(1 if (level + index) % 2 == 0 else -1) for index in range(len(edges))]
    times = sorted({0.0, *(at - ramp / 2 for at, ramp in edges), *(at + ramp / 2 for at, ramp in edges)})

    def share(time):
        total = level + sum(sign * min(max((time - at) / ramp + 0.5, 0.0), 1.0) for sign, (at, ramp) in zip(signs, edges))
        return min(max(total, 0.0), 1.0)

    return [(time, share(time) * vdd) for time in times]
