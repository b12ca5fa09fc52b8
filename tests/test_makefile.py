import subprocess

from matchslice import ROOT


def _commands(*targets):
    result = subprocess.run(
        ["make", "-n", "-B", *targets], cwd=ROOT, capture_output=True, text=True, check=True,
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


def test_install_is_dated_by_a_stamp_inside_the_environment():
    commands = _commands("venv").splitlines()
    touched = [line.split()[1:] for line in commands if line.startswith("touch ")]
    assert touched == [[".venv/installed"]]


def test_retarget_runs_once_a_cell():
    targets = ["build/gds/ms_psbuf_2_s4.gds", "build/gds/ms_psbuf_2_s4_2x2.gds", "build/lef/ms_psbuf_2_s4.lef"]
    runs = [line for line in _commands(*targets).splitlines() if "-m matchslice retarget" in line]
    assert [line.split()[-1] for line in runs] == ["ms_psbuf_2"]
