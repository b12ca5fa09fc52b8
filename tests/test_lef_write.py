import os
import subprocess
from pathlib import Path

import pytest

from matchslice import ROOT, magic, spec
from matchslice.checks import tracks
from matchslice.magic import GRID, Layout
from test_rules import VIA1_CUT, VIA1_HALF, _via1

SCRIPT = ROOT / "scripts" / "lef.tcl"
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


def _uncovered(drawn, cover):
    """Area of DRAWN under no rectangle of COVER, in squares of the 0.005 um grid."""
    drawn = [_grid(rect) for rect in drawn]
    cover = [_grid(rect) for rect in cover]
    xs = sorted({x for rect in drawn + cover for x in (rect[0], rect[2])})
    ys = sorted({y for rect in drawn + cover for y in (rect[1], rect[3])})

    def inside(rects, x, y):
        return any(x1 <= x < x2 and y1 <= y < y2 for x1, y1, x2, y2 in rects)

    area = 0
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if inside(drawn, left, bottom) and not inside(cover, left, bottom):
                area += (right - left) * (top - bottom)
    return area


def _write_lef(script, mag, out):
    environment = dict(os.environ, CELL=CELL, OUT=str(out), MAG=str(mag))
    result = subprocess.run(
        magic.magic_command() + [str(script)], env=environment, cwd=out.parent,
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    assert not Path(f"{out}.tmp").exists()
    return tracks.read_lef(out)[CELL]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef_write")
    layout = _cell()
    magic.write([layout], folder / "mag")
    return layout, folder


@pytest.fixture(scope="module")
def written(drawn):
    _, folder = drawn
    return _write_lef(SCRIPT, folder / "mag" / f"{CELL}.mag", folder / f"{CELL}.lef")


@pytest.fixture(scope="module")
def hidden(drawn):
    _, folder = drawn
    text = SCRIPT.read_text()
    assert text.count(WRITE) == 1
    script = folder / "lef_hidden.tcl"
    script.write_text(text.replace(WRITE, HIDDEN))
    return _write_lef(script, folder / "mag" / f"{CELL}.mag", folder / f"{CELL}_hidden.lef")


def _met2(layout):
    return [rect for rect in layout.rects if rect.layer in MET2]


def _jumper(layout):
    return [rect for rect in _met2(layout) if rect.x1 > PIN_X + PIN_HALF]


def _pins_and_obstructions(macro):
    rects = [rect for pin in macro.pins.values() for rect in pin.rects] + macro.obstructions
    return [rect for rect in rects if rect.layer == "met2"]


def test_drawn_met2_lies_under_pin_or_obstruction(drawn, written):
    layout, _ = drawn
    assert _uncovered(_met2(layout), _pins_and_obstructions(written)) == 0


def test_met2_obstruction_is_the_jumper_as_drawn(drawn, written):
    layout, _ = drawn
    obstruction = [rect for rect in written.obstructions if rect.layer == "met2"]
    assert _uncovered(obstruction, _jumper(layout)) == 0
    assert _uncovered(_jumper(layout), obstruction) == 0


def test_pin_is_its_labelled_stub(written):
    assert list(written.pins) == [PIN]
    assert [(rect.layer, *_grid(rect)) for rect in written.pins[PIN].rects] == [
        ("met2", *(round(value / GRID) for value in STUB)),
    ]


def test_hidden_obstruction_uncovers_the_jumper_edge(drawn, hidden):
    layout, _ = drawn
    cover = _pins_and_obstructions(hidden)
    pin = [rect for rect in _met2(layout) if rect not in _jumper(layout)]
    assert _uncovered(pin, cover) == 0
    assert _uncovered(_jumper(layout), cover) > 0
