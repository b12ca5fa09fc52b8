import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from matchslice import ROOT, MatchsliceError, cells, magic, retarget, tools


def test_psbuf_build_writes_every_cell(tmp_path, psbuf_devices):
    record = retarget.cell_record("ms_psbuf_2")
    drawn, width, height = retarget.build("ms_psbuf_2", psbuf_devices, record, retarget.template(), tmp_path)
    names = {"ms_tap", "ms_psbuf_2", "ms_psbuf_2_s4", "ms_psbuf_2_s4_2x2"}
    assert {p.stem for p in tmp_path.glob("*.mag")} == names
    assert height == pytest.approx(4 * 4.08)


def test_missing_magic_is_named(tmp_path, monkeypatch, psbuf_devices):
    monkeypatch.setenv("PATH", str(tmp_path))
    record = retarget.cell_record("ms_psbuf_2")
    with pytest.raises(MatchsliceError, match="magic not found"):
        retarget.build("ms_psbuf_2", psbuf_devices, record, retarget.template(), tmp_path / "mag")
    assert not list((tmp_path / "mag").glob("*.mag"))


def test_missing_flow_tools_are_each_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MatchsliceError, match="magic, netgen, ngspice, signoff not found"):
        tools.require(*tools.FLOW)


def test_failed_magic_run_leaves_no_cell(tmp_path, monkeypatch, psbuf_devices):
    def broken(tcl, cwd, log_name="magic.out", timeout=600):
        raise MatchsliceError("magic failed")

    monkeypatch.setattr(magic, "run", broken)
    record = retarget.cell_record("ms_psbuf_2")
    with pytest.raises(MatchsliceError):
        retarget.build("ms_psbuf_2", psbuf_devices, record, retarget.template(), tmp_path / "mag")
    assert not list((tmp_path / "mag").glob("*.mag"))
    assert not [p for p in tmp_path.iterdir() if p.name.startswith(".mag-")]


def test_relative_out_folder(tmp_path, monkeypatch, psbuf_devices):
    from types import SimpleNamespace

    from matchslice import source

    monkeypatch.setattr(source, "read", lambda name, folder, built: SimpleNamespace(devices=psbuf_devices))
    monkeypatch.chdir(tmp_path)
    retarget.main(["ms_psbuf_2", "--out", "relative/mag"])
    assert sorted(p.name for p in (tmp_path / "relative" / "mag").glob("*.mag")) == [
        "ms_psbuf_2.mag", "ms_psbuf_2_s4.mag", "ms_psbuf_2_s4_2x2.mag", "ms_tap.mag",
    ]


def _slice_of(template, devices):
    from matchslice import place, route, tile

    drawn = route.draw(place.place("ms_psbuf_2", devices, ["A", "X", "VDD", "VSS"], template), template)
    layout, width, _ = tile.slice_layout("probe_s4", "ms_psbuf_2", drawn, template, 4, {"A": "input", "X": "output"})
    return layout, width


def _labelled(layout, text):
    return {(round(label.x2 - label.x1, 3), round(label.y2 - label.y1, 3)) for label in layout.labels if label.text == text}


def test_template_keys_reach_the_drawn_slice(tmp_path, psbuf_devices):
    from matchslice import spec
    from test_spec import edited

    committed = spec.template(spec.load())
    changed = spec.template(spec.load(edited(
        tmp_path, tap_width_um="1.38", supply_strap_width_um="0.32", least_pin_length_um="1.22",
        least_pin_width_um="0.32",
    )))
    before, before_width = _slice_of(committed, psbuf_devices)
    after, after_width = _slice_of(changed, psbuf_devices)

    assert after_width == pytest.approx(before_width + 2 * 0.46)
    assert _labelled(before, "VDD") == {(0.30, 16.32)}
    assert _labelled(after, "VDD") == {(0.32, 16.32)}
    assert _labelled(before, "A[0]") == {(0.28, 1.05)}
    assert _labelled(after, "A[0]") == {(0.32, 1.22)}


def test_layout_template_has_no_numbers_of_its_own():
    from dataclasses import MISSING, fields

    from matchslice.place import Template

    assert all(field.default is MISSING and field.default_factory is MISSING for field in fields(Template))
    with pytest.raises(TypeError):
        Template()


STOCK = Path(__file__).parent / "cases" / "stock"

INVERTER_CDL = """.subckt inv_x1 i nq VDD VSS
Xnmos nq i VSS VSS sky130_fd_pr__nfet_01v8 w={w} l={l}
Xpmos nq i VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
{extra}.ends
"""


def _inverter_record(devices=("nmos", "pmos")):
    terminals = {
        "nmos": ("n", "sky130_fd_pr__nfet_01v8", {"sd1": "VSS", "gate": "i", "sd2": "nq", "bulk": "VSS"}),
        "pmos": ("p", "sky130_fd_pr__pfet_01v8", {"sd1": "VDD", "gate": "i", "sd2": "nq", "bulk": "VDD"}),
        "spare": ("n", "sky130_fd_pr__nfet_01v8", {"sd1": "VSS", "gate": "i", "sd2": "nq", "bulk": "VSS"}),
    }
    return {
        "cell": "inv_x1", "source_cell": "inv_x1_src", "ports": ["VDD", "VSS", "i", "nq"],
        "devices": [
            {"name": name, "row": terminals[name][0], "model": terminals[name][1],
             "x": 0.475 + 2 * index, "w": 0.84, "l": 0.15, "terminals": terminals[name][2]}
            for index, name in enumerate(devices)
        ],
    }


def _bad_cell(tmp_path, record=None, w="0.42", l="0.15", extra=""):
    folder = tmp_path / "cells" / "inv_x1"
    folder.mkdir(parents=True)
    shutil.copy(STOCK / "inv_x1" / "cell.toml", folder / "cell.toml")
    (folder / "inv_x1.cdl").write_text(INVERTER_CDL.format(w=w, l=l, extra=extra))
    sources = tmp_path / "source"
    sources.mkdir()
    (sources / "inv_x1.json").write_text(json.dumps(record or _inverter_record()))
    return ["inv_x1", "--folder", str(tmp_path / "cells"), "--sources", str(sources),
            "--out", str(tmp_path / "mag")]


BAD_CELLS = [
    ({"w": "0.41"}, r"inv_x1\.cdl.*nfet w 0.41 is under 0.42 um"),
    ({"l": "0.145"}, r"inv_x1\.cdl.*l 0.145 is under 0.15 um"),
    ({"extra": "Xspare nq i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"},
     r"device spare is in the CDL but not in the source"),
    ({"record": _inverter_record(("nmos", "pmos", "spare"))}, r"device spare is in the source but not in the CDL"),
    ({"w": "42.0"}, r"inv_x1: row is 28\.98 um wide, over the longest row between taps \(28.0 um\)"),
]


@pytest.mark.parametrize("change, message", BAD_CELLS)
def test_bad_cell_is_refused_and_writes_nothing(tmp_path, change, message):
    arguments = _bad_cell(tmp_path, **change)
    with pytest.raises(MatchsliceError, match=message):
        retarget.main(arguments)
    assert not (tmp_path / "mag").exists() or not list((tmp_path / "mag").iterdir())


def test_good_inverter_record_is_drawn(tmp_path):
    retarget.main(_bad_cell(tmp_path))
    assert sorted(path.name for path in (tmp_path / "mag").glob("*.mag")) == [
        "inv_x1.mag", "inv_x1_s4.mag", "ms_tap.mag",
    ]


@pytest.mark.parametrize("spines, message", [
    ({"T": 9}, r"spine T names no net of the leaf ms_psbuf_2"),
    ({"A": 0}, r"spine A on track 0 holds the VSS strap pin of the left tap"),
    ({"A": 1}, r"spine A on track 1 holds the VDD strap pin of the left tap"),
])
def test_bad_spine_is_refused_and_writes_nothing(tmp_path, psbuf_devices, spines, message):
    record = cells.read_cell(ROOT / "cells" / "ms_psbuf_2" / "cell.toml")
    record = dataclasses.replace(record, slice=dataclasses.replace(record.slice, spines=spines))
    with pytest.raises(MatchsliceError, match=message):
        retarget.build("ms_psbuf_2", psbuf_devices, record, retarget.template(), tmp_path / "mag")
    assert not (tmp_path / "mag").exists()


def test_bad_spine_names_the_record(tmp_path, monkeypatch):
    arguments = _bad_cell(tmp_path)
    record = tmp_path / "cells" / "inv_x1" / "cell.toml"
    text = record.read_text().replace("[ports]\n", '[ports]\nclk = "input"\n')
    record.write_text(text.replace('ports = ["i", "nq"]', 'ports = ["i", "nq"]\nspines = {clk = 4}'))
    with pytest.raises(MatchsliceError, match=rf"{record}: spine clk names no net of the leaf inv_x1"):
        retarget.main(arguments)
