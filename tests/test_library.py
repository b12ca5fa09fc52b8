import json
import os
import re
import shutil

import pytest

from matchslice import ROOT, MatchsliceError
from matchslice.characterize import config, edges, library

from conftest import CASES

FAKE = CASES / "characterize" / "library"
SLICE = "ms_psbuf_2_s4"
FAULTS = ("FAKE_NGSPICE_SKIP", "FAKE_NGSPICE_GARBLE", "FAKE_NGSPICE_DROP")
FEMTO, PICO, NANO = 1e-15, 1e-12, 1e-9
VDD = 1.8


# the fake simulator's buffer by hand, in seconds. pytest.approx keeps an absolute floor of 1e-12, so the
# tests compare in ps, fF, fJ, nW and ns.
def delay(load):
    return 40 * PICO + 2 * PICO * load / FEMTO


def ramp(load):
    return 30 * PICO + 5 * PICO * load / FEMTO


def narrowest(slew):
    return 0.5 * NANO + 0.4 * slew * edges.RAMP_PER_SLEW


def fake_on_path(patch):
    for fault in FAULTS:
        patch.delenv(fault, raising=False)
    patch.setenv("PATH", str(FAKE) + os.pathsep + os.environ["PATH"])

    # find the fake first, since a real ngspice further down PATH would otherwise run on the stub netlist
    assert shutil.which("ngspice") == str(FAKE / "ngspice"), "tests/cases/characterize/library/ngspice is not executable"


def characterize(build):
    (build / "extracted").mkdir(parents=True)
    shutil.copy(FAKE / f"{SLICE}.spice", build / "extracted")
    (build / "lef").mkdir()
    shutil.copy(ROOT / "lef" / f"{SLICE}.lef", build / "lef")
    corner = next(corner for corner in config.read_corners() if corner.name == "tt")
    return library.characterize([SLICE], [corner], config.read_settings(), build=build, jobs=2)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("library") / "build"
    with pytest.MonkeyPatch.context() as patch:
        fake_on_path(patch)
        written = characterize(build)
    return build, written


@pytest.fixture(scope="module")
def result(built):
    build, _ = built
    return json.loads((build / "char" / "tt" / f"{SLICE}.json").read_text())


@pytest.fixture(scope="module")
def text(built):
    _, written = built
    return written[0].read_text()


def test_library_and_result_are_written(built):
    build, written = built
    assert written == [build / "lib" / "matchslice__tt_025C_1v80.lib"]
    assert written[0].is_file()
    assert (build / "char" / "tt" / f"{SLICE}.json").is_file()


def test_every_stage_ran(result):
    stages = {}
    for deck in result["decks"]:
        stage = re.sub(r"-?\d+$", "", deck["name"].split("/")[-1])
        stages[stage] = stages.get(stage, 0) + 1
    assert list(stages) == ["A-X-edges", "leakage", "glitch-coarse", "glitch-refine0", "glitch-refine1", "glitch-bits"]
    assert stages["A-X-edges"] == 4
    assert stages["glitch-bits"] == 2


def test_delay_and_slew_follow_the_load(result):
    settings = config.read_settings()
    tables = result["arcs"][0]["tables"]
    for row in range(len(settings.slews)):
        for column, load in enumerate(settings.loads):
            for turn in (0, 1):
                assert tables["delay"][row][column][turn] / PICO == pytest.approx(delay(load) / PICO, abs=0.5)
                assert tables["slew"][row][column][turn] / PICO == pytest.approx(0.6 * ramp(load) / PICO, abs=0.5)


def test_energy_beyond_the_load(result):
    for row in result["arcs"][0]["tables"]["energy"]:
        for rise, fall in row:
            assert rise / FEMTO == pytest.approx(1.0 * VDD ** 2, rel=0.02)
            assert fall / FEMTO == pytest.approx(0.5 * VDD ** 2, rel=0.02)


def test_input_capacitance(result):
    assert sorted(result["capacitance"]) == [f"A[{bit}]" for bit in range(4)]
    for rise, fall in result["capacitance"].values():
        assert rise / FEMTO == pytest.approx(2.0, rel=0.02)
        assert fall / FEMTO == pytest.approx(2.0, rel=0.02)


def test_leakage_of_every_state(result):
    assert len(result["leakage"]) == 16
    for entry in result["leakage"]:
        assert entry["watts"] / NANO == pytest.approx(1.0 * VDD, rel=1e-4)


def test_glitch_width_at_the_reported_slew(result):
    settings = config.read_settings()
    for kind in ("high", "low"):
        found = result["glitch"][kind]
        slew = settings.slews[found["slew_index"]]
        assert found["width"] / NANO == pytest.approx(narrowest(slew) / NANO, rel=0.03), kind
        assert len(found["bits"]) == 4
        assert found["reset"] / PICO == pytest.approx(300, abs=0.5)


def test_liberty_holds_the_cell_and_its_pulse_widths(result, text):
    assert f'cell ("{SLICE}")' in text
    assert "cell_leakage_power : 1.8;" in text
    high, low = (result["glitch"][kind]["width"] / NANO for kind in ("high", "low"))
    assert text.count(f"min_pulse_width_high : {high:.6g};") == 4
    assert text.count(f"min_pulse_width_low : {low:.6g};") == 4


@pytest.mark.parametrize("fault, target, message", [
    ("FAKE_NGSPICE_SKIP", "glitch-refine0", r"glitch-refine0-0: ngspice wrote no pulses\.txt"),
    ("FAKE_NGSPICE_SKIP", "A-X-edges1", r"A-X-edges1: ngspice wrote no edges0\.txt, edges1\.txt"),
    ("FAKE_NGSPICE_GARBLE", "A-X-edges2", r"A_X_edges2/edges0\.txt:\d+: garbled number"),
    ("FAKE_NGSPICE_GARBLE", "glitch-coarse-3", r"glitch_coarse_3/pulses\.txt:\d+: garbled number"),
    ("FAKE_NGSPICE_DROP", "supply5", "leakage: no supply current for state 5"),
])
def test_faulty_deck_stops_the_library(tmp_path, monkeypatch, fault, target, message):
    fake_on_path(monkeypatch)
    monkeypatch.setenv(fault, target)
    build = tmp_path / "build"
    with pytest.raises(MatchsliceError, match=message):
        characterize(build)
    assert not (build / "lib").exists()
    assert not (build / "char" / "tt" / f"{SLICE}.json").exists()


def test_every_bit_of_a_short_glitch_deck_is_driven(built):
    build, _ = built
    folder = build / "char" / "tt" / SLICE
    spare = 0
    for deck in sorted(folder.glob("glitch_*/deck.sp")):
        text = deck.read_text()
        assert re.findall(r"(?m)^va_(\d) a_\d 0 pwl\(", text) == ["0", "1", "2", "3"], deck.parent.name
        spare += bool(re.search(r"(?m)^cload_\d x_\d 0 1\.000000e-15$", text))
    assert spare
