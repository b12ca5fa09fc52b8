import pytest

from matchslice import MatchsliceError, magic, retarget, tools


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

    monkeypatch.setattr(source, "read", lambda name, folder: SimpleNamespace(devices=psbuf_devices))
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
        tmp_path, tap_width_um="1.38", supply_strap_width_um="0.32", least_pin_length_um="1.02",
    )))
    before, before_width = _slice_of(committed, psbuf_devices)
    after, after_width = _slice_of(changed, psbuf_devices)

    assert after_width == pytest.approx(before_width + 2 * 0.46)
    assert _labelled(before, "VDD") == {(0.30, 16.32)}
    assert _labelled(after, "VDD") == {(0.32, 16.32)}
    assert _labelled(before, "A[0]") == {(0.26, 0.68)}
    assert _labelled(after, "A[0]") == {(0.26, 1.02)}


def test_layout_template_has_no_numbers_of_its_own():
    from dataclasses import MISSING, fields

    from matchslice.place import Template

    assert all(field.default is MISSING and field.default_factory is MISSING for field in fields(Template))
    with pytest.raises(TypeError):
        Template()
