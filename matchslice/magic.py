import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import MatchsliceError

GRID = 0.005

# painting order matters: Magic composes a contact with the layers below it,
# so routing layers go first and every contact last
ORDER = [
    "nwell",
    "ndiff", "pdiff", "psd", "nsd",
    "poly",
    "nmos", "pmos", "pfethvt",
    "locali", "metal1", "metal2", "metal3",
    "ndc", "pdc", "psc", "nsc", "pc",
    "mcon", "via1", "via2",
]


def snap(value):
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise MatchsliceError(f"coordinate {value} is off the {GRID} um grid")
    return steps * GRID


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    use: str = "signal"
    direction: str = "inout"


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    x: float
    y: float
    mirror_y: bool = False


@dataclass
class Layout:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def paint(self, layer, x1, y1, x2, y2):
        if layer not in ORDER:
            raise MatchsliceError(f"{self.name}: unknown layer {layer}")
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 <= x1 or y2 <= y1:
            raise MatchsliceError(f"{self.name}: empty {layer} rectangle at ({x1}, {y1})")
        self.rects.append(Rect(layer, x1, y1, x2, y2))

    def label(self, text, layer, x1, y1, x2, y2, use="signal", direction="inout"):
        self.labels.append(Label(text, layer, snap(x1), snap(y1), snap(x2), snap(y2), use, direction))

    def place(self, cell, name, x, y, mirror_y=False):
        self.instances.append(Instance(cell, name, snap(x), snap(y), mirror_y))


def _um(value):
    return f"{value:.3f}um"


def _box(x1, y1, x2, y2):
    return f"box values {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)}"


def script(layout):
    lines = [f"load {layout.name} -silent"]

    # subcells, each placed by the lower-left corner of its bounding box
    for instance in layout.instances:
        lines.append(_box(instance.x, instance.y, instance.x, instance.y))
        lines.append(f"getcell {instance.cell}" + (" v" if instance.mirror_y else ""))
        lines.append(f"identify {instance.name}")
        lines.append("select clear")

    # paint
    for layer in ORDER:
        for rect in layout.rects:
            if rect.layer == layer:
                lines.append(_box(rect.x1, rect.y1, rect.x2, rect.y2))
                lines.append(f"paint {layer}")

    # ports, one index for all shapes of a name
    indices = {}
    for label in layout.labels:
        index = indices.setdefault(label.text, len(indices) + 1)
        lines.append(_box(label.x1, label.y1, label.x2, label.y2))
        lines.append(f"label {{{label.text}}} c {label.layer}")
        lines.append(f"port make {index}")
        lines.append(f"port use {label.use}")
        lines.append(f"port class {label.direction}")
    return "\n".join(lines)


def magic_command():
    tool = shutil.which("magic")
    if tool is None:
        raise MatchsliceError("magic not found on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.exists():
        raise MatchsliceError(f"Magic start-up file {rcfile} not found")
    return [tool, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def run(tcl, cwd, log_name="magic.out", timeout=600):
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    path = cwd / "run.tcl"
    path.write_text(tcl + "\nquit -noprompt\n")
    try:
        result = subprocess.run(
            magic_command() + [str(path)], cwd=cwd, capture_output=True, text=True,
            timeout=timeout, stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired as error:
        raise MatchsliceError(f"magic timed out after {timeout} s in {cwd}") from error
    (cwd / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MatchsliceError(f"magic failed in {cwd} (see {cwd / log_name})")
    return result.stdout


def write(layouts, directory):
    """Write each layout to DIRECTORY/NAME.mag through one Magic run.

    The cells are saved in a scratch folder and renamed into place, so a
    run that stops half way leaves the old files or none."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=directory.parent, prefix=".mag-") as scratch:
        parts = ["drc off", "snap internal"]
        for layout in layouts:
            parts.append(script(layout))
            parts.append(f"save {layout.name}")
        run("\n".join(parts), scratch)
        for layout in layouts:
            saved = Path(scratch) / f"{layout.name}.mag"
            if not saved.exists():
                log = (Path(scratch) / "magic.out").read_text()
                raise MatchsliceError(f"magic did not save {layout.name}.mag:\n{log[-3000:]}")
            os.replace(saved, directory / saved.name)


def drc(directory, cell):
    """Count Magic's full-rule DRC errors in CELL, flattened; returns (count, reasons)."""
    with tempfile.TemporaryDirectory(prefix="drc-") as scratch:
        tcl = "\n".join([
            f"addpath {Path(directory).resolve()}",
            f"load {cell} -silent",
            "select top cell",
            "expand",
            "drc style drc(full)",
            "drc on",
            "drc check",
            "drc catchup",
            "set found [drc listall why]",
            "set count 0",
            "foreach {reason boxes} $found { incr count [llength $boxes]; puts \"DRCWHY [llength $boxes] $reason\" }",
            "puts \"DRCCOUNT $count\"",
        ])
        output = run(tcl, scratch)
    count = None
    reasons = []
    for line in output.splitlines():
        if line.startswith("DRCCOUNT "):
            count = int(line.split()[1])
        elif line.startswith("DRCWHY "):
            reasons.append(line[len("DRCWHY "):])
    if count is None:
        raise MatchsliceError(f"magic printed no DRC count for {cell}")
    return count, reasons
