import pytest

from matchslice import MatchsliceError, magic, retarget, tools
from matchslice.place import Template


def test_psbuf_build_writes_every_cell(tmp_path, psbuf_devices):
    record = retarget.cell_record("ms_psbuf_2")
    drawn, width, height = retarget.build("ms_psbuf_2", psbuf_devices, record, Template(), tmp_path)
    names = {"ms_tap", "ms_psbuf_2", "ms_psbuf_2_s4", "ms_psbuf_2_s4_2x2"}
    assert {p.stem for p in tmp_path.glob("*.mag")} == names
    assert height == pytest.approx(4 * 4.08)


def test_missing_magic_is_named(tmp_path, monkeypatch, psbuf_devices):
    monkeypatch.setenv("PATH", str(tmp_path))
    record = retarget.cell_record("ms_psbuf_2")
    with pytest.raises(MatchsliceError, match="magic not found"):
        retarget.build("ms_psbuf_2", psbuf_devices, record, Template(), tmp_path / "mag")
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
        retarget.build("ms_psbuf_2", psbuf_devices, record, Template(), tmp_path / "mag")
    assert not list((tmp_path / "mag").glob("*.mag"))
    assert not [p for p in tmp_path.iterdir() if p.name.startswith(".mag-")]


def test_relative_out_folder(tmp_path, monkeypatch, psbuf_devices):
    from types import SimpleNamespace

    from matchslice import source

    monkeypatch.setattr(source, "read", lambda name: SimpleNamespace(devices=psbuf_devices))
    monkeypatch.chdir(tmp_path)
    retarget.main(["ms_psbuf_2", "--out", "relative/mag"])
    assert sorted(p.name for p in (tmp_path / "relative" / "mag").glob("*.mag")) == [
        "ms_psbuf_2.mag", "ms_psbuf_2_s4.mag", "ms_psbuf_2_s4_2x2.mag", "ms_tap.mag",
    ]
