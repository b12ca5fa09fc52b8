import os
import subprocess
from pathlib import Path

import pytest

from matchslice import ROOT, magic, spec
from matchslice.checks import cover, tracks
from matchslice.magic import GRID, Layout
from test_rules import VIA1_CUT, VIA1_HALF, _via1

SCRIPT = ROOT / "scripts" / "lef.tcl"
STREAM = ROOT / "scripts" / "mag2gds.tcl"
WRITE = "lef write $out.tmp -pinonly\n"
HIDDEN = "lef write $out.tmp -hide -pinonly\n"

SLICE = spec.load()
CELL = "pin_beside_jumper"
PIN = "A"
PIN_X = SLICE.vertical_track_x(1)
JUMPER_X = SLICE.vertical_track_x(2)
PIN_HALF = SLICE.least_pin_width_um / 2
PIN_LENGTH = SLICE.least_pin_length_um

JUMPER_ENDS = (0.5, 1.5)
JUMPER_OVERHANG = VIA1_CUT / 2 + SLICE.jumper_overhang_um
MIDDLE = sum(JUMPER_ENDS) / 2
STUB = (PIN_X - PIN_HALF, MIDDLE - PIN_LENGTH / 2, PIN_X + PIN_HALF, MIDDLE + PIN_LENGTH / 2)

MET2 = ("metal2", "via1")
DBU = 0.001


def _cell():
    layout = Layout(CELL)

    # pin stub
    layout.paint("metal2", *STUB)
    layout.label(PIN, "metal2", *STUB, direction="input")

    # jumper on the next track
    low, high = JUMPER_ENDS
    _via1(layout, JUMPER_X, low)
    _via1(layout, JUMPER_X, high)
    layout.paint("metal2", JUMPER_X - VIA1_HALF, low - JUMPER_OVERHANG,
                 JUMPER_X + VIA1_HALF, high + JUMPER_OVERHANG)
    return layout


def _grid(rect):
    return tuple(round(value / GRID) for value in (rect.x1, rect.y1, rect.x2, rect.y2))


def _run_magic(script, mag, out):
    environment = dict(os.environ, CELL=CELL, OUT=str(out), MAG=str(mag))
    result = subprocess.run(
        magic.magic_command() + [str(script)], env=environment, cwd=out.parent,
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    assert not Path(f"{out}.tmp").exists()
    return out


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef_write")
    layout = _cell()
    magic.write([layout], folder / "mag")
    _run_magic(STREAM, folder / "mag" / f"{CELL}.mag", folder / f"{CELL}.gds")
    return layout, folder


def _lef(folder, script, name):
    path = _run_magic(script, folder / "mag" / f"{CELL}.mag", folder / name)
    return path, tracks.read_lef(path)[CELL]


@pytest.fixture(scope="module")
def written(drawn):
    _, folder = drawn
    return _lef(folder, SCRIPT, f"{CELL}.lef")


@pytest.fixture(scope="module")
def hidden(drawn):
    _, folder = drawn
    text = SCRIPT.read_text()
    assert text.count(WRITE) == 1
    script = folder / "lef_hidden.tcl"
    script.write_text(text.replace(WRITE, HIDDEN))
    return _lef(folder, script, f"{CELL}_hidden.lef")


def _jumper(layout):
    return [rect for rect in layout.rects if rect.layer in MET2 and rect.x1 > PIN_X + PIN_HALF]


def test_drawn_metal_lies_under_pin_or_obstruction(drawn, written):
    _, folder = drawn
    path, _ = written
    report, failures = cover.check_files(folder / f"{CELL}.gds", path)
    assert failures == []
    assert report == [f"{CELL}: all drawn metal lies under a PIN or OBS"]


def test_met2_obstruction_is_the_jumper_as_drawn(drawn, written):
    layout, _ = drawn
    _, macro = written
    obstruction = cover.region([rect for rect in macro.obstructions if rect.layer == "met2"], DBU)
    assert (obstruction ^ cover.region(_jumper(layout), DBU)).is_empty()


def test_pin_is_its_labelled_stub(written):
    _, macro = written
    assert list(macro.pins) == [PIN]
    assert [(rect.layer, *_grid(rect)) for rect in macro.pins[PIN].rects] == [
        ("met2", *(round(value / GRID) for value in STUB)),
    ]


def test_hidden_obstruction_uncovers_the_jumper_edge(drawn, hidden):
    layout, folder = drawn
    path, _ = hidden
    _, failures = cover.check_files(folder / f"{CELL}.gds", path)
    jumper_left = min(rect.x1 for rect in _jumper(layout))
    assert failures
    assert all(" met2 " in failure for failure in failures)
    assert f"met2 at {jumper_left:.3f} " in failures[0]
