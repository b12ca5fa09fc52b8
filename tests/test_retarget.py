import subprocess

import pytest

from matchslice import ROOT, MatchsliceError, magic, retarget, tools
from matchslice.place import Template



def test_psbuf_slice_is_clean_in_magic_drc(tmp_path, psbuf_devices):
    record = retarget.cell_record("ms_psbuf_2")
    drawn, width, height = retarget.build("ms_psbuf_2", psbuf_devices, record, Template(), tmp_path)
    names = {"ms_tap", "ms_psbuf_2", "ms_psbuf_2_s4", "ms_psbuf_2_s4_2x2"}
    assert {p.stem for p in tmp_path.glob("*.mag")} == names
    assert height == pytest.approx(4 * 4.08)
    count, reasons = magic.drc(tmp_path, "ms_psbuf_2_s4")
    assert count == 0, reasons


def test_psbuf_slices_abut_clean_in_magic_drc(tmp_path, psbuf_devices):
    record = retarget.cell_record("ms_psbuf_2")
    retarget.build("ms_psbuf_2", psbuf_devices, record, Template(), tmp_path)
    count, reasons = magic.drc(tmp_path, "ms_psbuf_2_s4_2x2")
    assert count == 0, reasons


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


def _commands(target):
    result = subprocess.run(
        ["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, check=True,
    )
    return result.stdout


def test_build_leaves_committed_views_alone():
    for line in _commands("all").splitlines():
        for view in ("lef/", "lib/", "verilog/"):
            assert f" {view}" not in line and not line.startswith(view), line


def test_views_target_refreshes_committed_views():
    copies = [line.rstrip() for line in _commands("views").splitlines() if line.startswith("cp ")]
    for view in ("lef/", "lib/", "verilog/"):
        assert any(line.endswith(f" {view}") for line in copies), view


def test_slice_port_without_direction_fails(tmp_path, monkeypatch):
    cells = tmp_path / "cells" / "odd"
    cells.mkdir(parents=True)
    (cells / "cell.toml").write_text(
        '[ports]\nA = "input"\n\n[slice]\nname = "odd_s4"\nbits = 4\nports = ["A", "X"]\n'
    )
    monkeypatch.setattr(retarget, "ROOT", tmp_path)
    with pytest.raises(MatchsliceError, match=r"key slice.ports: X not in \[ports\]"):
        retarget.cell_record("odd")
