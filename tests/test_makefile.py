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


def test_every_source_is_built_in_one_run():
    runs = [line for line in _commands("sources", "stock").splitlines() if "-m matchslice source" in line]
    assert len(runs) == 1
    assert "--folder cells" in runs[0] and "--folder tests/cases/stock" in runs[0]


def test_stock_slices_are_retargeted_from_their_own_folder():
    runs = [line for line in _commands("stock").splitlines() if "-m matchslice retarget" in line]
    assert sorted(line.split()[-1] for line in runs) == sorted(
        ["inv_x1", "nand2_x1", "mux2_x1", "xor2_x0", "and21nor_x0", "dff_x1"]
    )
    assert all("--folder tests/cases/stock" in line for line in runs)


def test_stock_signoff_runs_only_the_drawn_checks():
    commands = _commands("stock-signoff").splitlines()
    assert "signoff run signoff/stock.toml --only drc,lvs,lef,original" in commands
