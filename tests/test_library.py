import dataclasses
import json
import os
import re
import shutil

import pytest

from matchslice import ROOT, MatchsliceError, liberty
from matchslice.characterize import config, edges, glitch, library, ngspice
from matchslice.cells import cell_of_slice
from matchslice.verilog import module

from conftest import CASES

FAKE = CASES / "characterize" / "library"
BUFFER, MUX = "ms_psbuf_2_s4", "ms_psmux2_1_s4"

# the buffer's committed LEF, and a stand-in with the mux's size until its LEF is committed
LEF = {BUFFER: ROOT / "lef", MUX: FAKE}
FAULTS = ("FAKE_NGSPICE_SKIP", "FAKE_NGSPICE_GARBLE", "FAKE_NGSPICE_DROP", "FAKE_NGSPICE_TRUNCATE")
FEMTO, PICO, NANO = 1e-15, 1e-12, 1e-9
VDD = 1.8

# the fake's boundaries at 80 fF from 20 to 180 ps lie within 17% of each other, so a margin of a fifth confirms all three
WITHIN = 0.2


# the fake simulator's cells by hand, in seconds. pytest.approx keeps an absolute floor of 1e-12, so the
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


def characterize(build, slices=(BUFFER, MUX), settings=None, **options):
    (build / "extracted").mkdir(parents=True, exist_ok=True)
    (build / "lef").mkdir(exist_ok=True)
    for name in slices:
        shutil.copy(FAKE / f"{name}.spice", build / "extracted")
        shutil.copy(LEF[name] / f"{name}.lef", build / "lef")
    corner = next(corner for corner in config.read_corners() if corner.name == "tt")
    if settings is None:
        settings = config.read_settings()
        settings = dataclasses.replace(settings, glitch=dataclasses.replace(settings.glitch, confirm_within=WITHIN))
    return library.characterize(list(slices), [corner], settings, build=build, jobs=2, **options)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("library") / "build"
    with pytest.MonkeyPatch.context() as patch:
        fake_on_path(patch)
        written = characterize(build)
    return build, written


def record(built, name):
    build, _ = built
    return json.loads((build / "char" / "tt" / f"{name}.json").read_text())


@pytest.fixture(scope="module")
def result(built):
    return record(built, BUFFER)


@pytest.fixture(scope="module")
def mux(built):
    return record(built, MUX)


@pytest.fixture(scope="module")
def cells(built):
    _, written = built
    return liberty.read(written[0])


def stages(result):
    found = {}
    for deck in result["decks"]:
        stage = re.sub(r"-?\d+$", "", deck["name"].split("/")[-1])
        found[stage] = found.get(stage, 0) + 1
    return found


def test_library_and_results_are_written(built):
    build, written = built
    assert written == [build / "lib" / "matchslice__tt_025C_1v80.lib"]
    assert written[0].is_file()
    assert (build / "char" / "tt" / f"{BUFFER}.json").is_file()
    assert (build / "char" / "tt" / f"{MUX}.json").is_file()


def test_every_stage_ran(result):
    found = stages(result)
    assert list(found) == ["A-X-edges", "leakage", "glitch-coarse", "glitch-refine0", "glitch-refine1", "glitch-bits"]
    assert found["A-X-edges"] == 4

    # the 20, 60 and 180 ps searches at 80 fF find a boundary, and at 540 and 1500 ps every full-swing pulse passes the fake
    assert found["glitch-bits"] == 12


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
    # the fake draws 1 nA and 0.1 nA more for each high input
    assert len(result["leakage"]) == 16
    for entry in result["leakage"]:
        highs = sum(entry["state"].values())
        assert entry["watts"] / NANO == pytest.approx((1.0 + 0.1 * highs) * VDD, rel=1e-4)


def test_glitch_width_at_the_reported_slew(result):
    settings = config.read_settings()
    assert list(result["glitch"]) == ["A"]
    for kind in ("high", "low"):
        found = result["glitch"]["A"][kind]
        slew = settings.slews[found["slew_index"]]
        assert found["width"] / NANO == pytest.approx(narrowest(slew) / NANO, rel=0.03), kind
        assert len(found["bits"]) == 4
        assert found["reset"] / PICO == pytest.approx(300, abs=0.5)
        assert found["held"] == {}


def test_liberty_holds_the_cell_and_its_pulse_widths(result, cells):
    cell = cells.one("cell", BUFFER)
    assert cell.number("cell_leakage_power") == pytest.approx(1.0 * VDD + 0.1 * 2 * VDD)
    high, low = (result["glitch"]["A"][kind]["width"] / NANO for kind in ("high", "low"))
    pins = liberty.pins(cell)
    for bit in range(4):
        assert pins[f"A[{bit}]"].number("min_pulse_width_high") == pytest.approx(high, rel=1e-5)
        assert pins[f"A[{bit}]"].number("min_pulse_width_low") == pytest.approx(low, rel=1e-5)
    assert all("when" not in group.attributes for group in pins["X[0]"].all("timing"))


# the mux

def test_mux_decks(mux):
    found = stages(mux)
    assert list(found)[:4] == ["A0-X-edges", "A1-X-edges", "S-X-edges", "leakage"]
    assert found["leakage"] == 4

    # 48 points in two side states and two spread transients for each data input, two transients a deck, and one
    # deck for each load on the spine
    assert (found["A0-X-edges"], found["A1-X-edges"], found["S-X-edges"]) == (7, 7, 5)

    # A0 and A1 at three slews each, and S at 540 ps alone, where the fake's 0.9 ns ramp sets its widest boundary
    assert found["glitch-bits"] == 28


def test_mux_data_arcs_have_a_table_for_each_side_state(mux):
    settings = config.read_settings()
    data = [arc for arc in mux["arcs"] if arc["related"] != "S"]
    assert [(arc["related"], arc["sense"], arc["when"]) for arc in data] == [
        ("A0", "positive_unate", {"S": 0, "A1": 0}), ("A0", "positive_unate", {"S": 0, "A1": 1}),
        ("A1", "positive_unate", {"S": 1, "A0": 0}), ("A1", "positive_unate", {"S": 1, "A0": 1})]

    # the fake is 5 ps slower where the other data input is high
    for arc in data:
        extra = 5 * PICO * arc["when"]["A1" if arc["related"] == "A0" else "A0"]
        for row in range(len(settings.slews)):
            for column, load in enumerate(settings.loads):
                for turn in (0, 1):
                    assert arc["tables"]["delay"][row][column][turn] / PICO == pytest.approx((delay(load) + extra) / PICO, abs=0.5)
                    assert arc["tables"]["slew"][row][column][turn] / PICO == pytest.approx(0.6 * ramp(load) / PICO, abs=0.5)
                rise, fall = arc["tables"]["energy"][row][column]
                assert rise / FEMTO == pytest.approx(1.0 * VDD ** 2, rel=0.02)
                assert fall / FEMTO == pytest.approx(0.5 * VDD ** 2, rel=0.02)


def test_mux_select_takes_the_slowest_side_state_at_every_point(mux):
    """X rises 15 ps late on S rising with A0=0 A1=1 and 25 ps on S falling with A0=1 A1=0; it falls 30 ps late
    on S falling with A0=0 A1=1 and 20 ps on S rising with A0=1 A1=0. The rise is the second side state's,
    slew and energy with it, and the fall the first's."""
    settings = config.read_settings()
    arc, = [arc for arc in mux["arcs"] if arc["related"] == "S"]
    assert arc["sense"] == "non_unate" and "when" not in arc
    assert [state["held"] for state in arc["states"]] == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert [state["sense"] for state in arc["states"]] == ["positive_unate", "negative_unate"]
    for row in range(len(settings.slews)):
        for column, load in enumerate(settings.loads):
            assert arc["slowest"][row][column] == [1, 0]
            rise, fall = arc["tables"]["delay"][row][column]
            assert rise / PICO == pytest.approx((delay(load) + 25 * PICO) / PICO, abs=0.5)
            assert fall / PICO == pytest.approx((delay(load) + 30 * PICO) / PICO, abs=0.5)
            rise, fall = arc["tables"]["slew"][row][column]
            assert rise / PICO == pytest.approx(0.6 * (ramp(load) + 10 * PICO) / PICO, abs=0.5)
            assert fall / PICO == pytest.approx(0.6 * ramp(load) / PICO, abs=0.5)

            # each bit's share of the slot: its own edge, and 0.4 fF more from a falling S
            rise, fall = arc["tables"]["energy"][row][column]
            assert rise / FEMTO == pytest.approx(1.4 * VDD ** 2, rel=0.02)
            assert fall / FEMTO == pytest.approx(0.9 * VDD ** 2, rel=0.02)


def test_mux_capacitance_of_every_pin(mux):
    assert list(mux["capacitance"]) == [f"{port}[{bit}]" for port in ("A0", "A1") for bit in range(4)] + ["S"]
    for name, (rise, fall) in mux["capacitance"].items():
        wanted = 3.0 if name == "S" else 2.0
        assert rise / FEMTO == pytest.approx(wanted, rel=0.02), name
        assert fall / FEMTO == pytest.approx(wanted, rel=0.02), name


def test_mux_leakage_names_every_state(mux, cells):
    assert len(mux["leakage"]) == 512
    assert list(mux["leakage"][0]["state"]) == [f"{port}[{bit}]" for port in ("A0", "A1") for bit in range(4)] + ["S"]
    rows = {group.attributes["when"]: group.number("value") for group in cells.one("cell", MUX).all("leakage_power")}
    assert len(rows) == 512
    assert rows["!A0[0]&!A0[1]&!A0[2]&!A0[3]&!A1[0]&!A1[1]&!A1[2]&!A1[3]&!S"] == pytest.approx(1.0 * VDD)
    assert rows["A0[0]&!A0[1]&!A0[2]&!A0[3]&!A1[0]&!A1[1]&!A1[2]&A1[3]&S"] == pytest.approx(1.3 * VDD)


def test_mux_glitch_widths(mux):
    """Data pulses are lost below 0.5 ns and 0.4 of the ramp, S pulses with A0=1 A1=0 0.1 ns above that."""
    settings = config.read_settings()
    assert list(mux["glitch"]) == ["A0", "A1", "S"]
    held = {"A0": {"S": 0, "A1": 0}, "A1": {"S": 1, "A0": 0}, "S": {"A0": 1, "A1": 0}}
    for port, entries in mux["glitch"].items():
        for kind, found in entries.items():
            slew = settings.slews[found["slew_index"]]
            extra = 0.1 * NANO if port == "S" else 0.0
            assert found["width"] / NANO == pytest.approx((narrowest(slew) + extra) / NANO, rel=0.03), (port, kind)
            assert found["held"] == held[port]
            assert len(found["bits"]) == 4
            assert found["width"] == max(found["bits"])
    searched = [entry["held"] for entry in mux["glitch"]["S"]["high"]["searches"]]
    assert searched.count({"A0": 0, "A1": 1}) == searched.count({"A0": 1, "A1": 0}) == 9


def test_each_search_records_its_reset_and_reference_pulse(result, mux):
    settings = config.read_settings()
    points = {(point.slew_index, point.load_index): point for point in edges.grid(settings)}
    for search in result["glitch"]["A"]["low"]["searches"]:
        point = points[(search["slew_index"], search["load_index"])]
        assert search["reset"] / PICO == pytest.approx(300, abs=0.5)
        assert search["reference"] == pytest.approx(glitch.reference_width(point, search["reset"], settings.glitch.reference_resets))
    for search in mux["glitch"]["S"]["high"]["searches"]:
        point = points[(search["slew_index"], search["load_index"])]
        assert search["reference"] >= glitch.reference_width(point, search["reset"], settings.glitch.reference_resets) * (1 - 1e-12)


def test_glitch_record_is_of_the_confirmation(mux, result):
    """width, offset and samples come from one run: the boundary of the samples is the width."""
    for entries in list(mux["glitch"].values()) + [result["glitch"]["A"]]:
        for found in entries.values():
            samples = [(width, expansion) for width, expansion in found["samples"]]
            assert len(samples) == 6
            assert glitch.boundary(found["offset"], samples)[0] == pytest.approx(found["width"], rel=1e-12)


def test_the_width_is_the_widest_over_points_arrangements_and_bits(mux, result):
    heaviest = len(config.read_settings().loads) - 1
    for entries in list(mux["glitch"].values()) + [result["glitch"]["A"]]:
        for found in entries.values():
            floor = max(search["width"] or 0 for search in found["searches"]) * (1 - WITHIN)
            bounded = [(search["slew_index"], search["held"]) for search in found["searches"]
                       if search["width"] is not None and search["load_index"] == heaviest and search["width"] >= floor]
            runs = found["confirmed"]
            assert [(run["slew_index"], run["held"]) for run in runs[::2]] == [(run["slew_index"], run["held"]) for run in runs[1::2]]
            assert sorted((run["slew_index"], sorted(run["held"].items())) for run in runs[::2]) == sorted(
                (slew, sorted(held.items())) for slew, held in bounded)
            assert [run["arrangement"] for run in runs] == ["trains", "settled"] * (len(runs) // 2)
            assert all(len(run["bits"]) == 4 for run in runs)
            assert found["width"] == max(width for run in runs for width in run["bits"])
            setting, = [run for run in runs if run["bits"] == found["bits"] and run["arrangement"] == found["arrangement"]]
            assert (setting["slew_index"], setting["load_index"], setting["held"]) == (found["slew_index"], found["load_index"], found["held"])


def test_confirmation_drives_bus_bits_staggered_and_the_spine_at_once_on_a_settled_slice(built):
    build, _ = built
    decks = {}
    for deck in sorted((build / "char" / "tt" / MUX).glob("glitch_bits_*/deck.sp")):
        text = deck.read_text()
        sources = dict(re.findall(r"(?m)^v(a0_\d|a1_\d|s_0) \S+ 0 pwl\(([-\d.e+]+ [-\d.e+]+ [-\d.e+]+)", text))
        firsts = {name: float(points.split()[2]) for name, points in sources.items()}
        decks[deck.parent.name] = firsts
    staggered = [firsts for firsts in decks.values() if len({round(time, 13) for time in firsts.values()}) == 4]
    together = [firsts for firsts in decks.values() if len({round(time, 13) for time in firsts.values()}) == 1]
    assert len(staggered) == 12 and len(together) == 16
    for firsts in staggered:
        times = [firsts[name] for name in sorted(firsts)]
        assert [later - earlier for earlier, later in zip(times, times[1:])] == [pytest.approx(glitch.STAGGER)] * 3


def test_mux_liberty_pins(mux, cells):
    pins = liberty.pins(cells.one("cell", MUX))
    select = cells.one("cell", MUX).one("pin", "S")
    assert select.attributes["direction"] == "input"
    assert select.number("capacitance") == pytest.approx(0.003, rel=0.02)
    assert select.number("min_pulse_width_high") == pytest.approx(mux["glitch"]["S"]["high"]["width"] / NANO, rel=1e-5)
    for port in ("A0", "A1"):
        for bit in range(4):
            assert pins[f"{port}[{bit}]"].number("min_pulse_width_low") == pytest.approx(mux["glitch"][port]["low"]["width"] / NANO, rel=1e-5)
    assert pins["X[2]"].attributes["function"] == "((S)&(A1[2]))|(!(S)&(A0[2]))"
    groups = [(group.attributes["related_pin"], group.attributes["timing_sense"], group.attributes.get("when"))
              for group in pins["X[2]"].all("timing")]
    assert groups == [("A0[2]", "positive_unate", "!S&!A1[2]"), ("A0[2]", "positive_unate", "!S&A1[2]"),
                      ("A1[2]", "positive_unate", "S&!A0[2]"), ("A1[2]", "positive_unate", "S&A0[2]"),
                      ("S", "non_unate", None)]
    powers = [(group.attributes["related_pin"], group.attributes.get("when")) for group in pins["X[2]"].all("internal_power")]
    assert powers == [(related, when) for related, _, when in groups]


def test_mux_verilog_from_its_library(built, cells):
    _, written = built
    text = module(cell_of_slice(MUX), cells, written[0], config.read_settings())
    assert "  input S;" in text and "  input [3:0] A0;" in text
    assert "  assign X[1] = (S) ? (A1[1]) : (A0[1]);" in text
    load = config.read_settings().loads[1]
    rise, fall = (delay(load) + 5 * PICO) / NANO, (delay(load) + 5 * PICO) / NANO
    assert f"    if (!S && A1[3]) (A0[3] => X[3]) = ({rise:.4f}, {fall:.4f});" in text
    rise, fall = (delay(load) + 25 * PICO) / NANO, (delay(load) + 30 * PICO) / NANO
    assert f"    (S *> X[0]) = ({rise:.4f}, {fall:.4f});" in text
    assert len(re.findall(r"(?m)^    if \(", text)) == 16
    assert "// of the timing group whose when is the path's condition" in text


def test_every_bit_of_every_glitch_deck_is_driven(built):
    build, _ = built
    spare = 0
    for deck in sorted((build / "char" / "tt" / BUFFER).glob("glitch_*/deck.sp")):
        text = deck.read_text()
        assert re.findall(r"(?m)^va_(\d) a_\d 0 pwl\(", text) == ["0", "1", "2", "3"], deck.parent.name
        spare += bool(re.search(r"(?m)^cload_\d x_\d 0 1\.000000e-15$", text))
    assert spare
    for deck in sorted((build / "char" / "tt" / MUX).glob("glitch_*/deck.sp")):
        text = deck.read_text()
        driven = re.findall(r"(?m)^v(\w+) \1 0 ", text)
        wanted = sorted(f"{port}_{bit}" for port in ("a0", "a1") for bit in range(4)) + ["s_0"]
        assert sorted(name for name in driven if name not in ("vdd", "vss")) == wanted, deck.parent.name


def test_spine_glitch_decks_hold_each_bit_in_its_side_state(built):
    build, _ = built
    seen = set()
    for deck in sorted((build / "char" / "tt" / MUX).glob("glitch_coarse_*/deck.sp")):
        text = deck.read_text()
        if not re.search(r"(?m)^vs_0 s_0 0 pwl\(", text):
            continue
        for bit in range(4):
            found = re.search(rf"(?m)^va0_{bit} a0_{bit} 0 (\S+)$", text), re.search(rf"(?m)^va1_{bit} a1_{bit} 0 (\S+)$", text)
            seen.add(tuple(float(match[1]) for match in found))
    assert {(0.0, 1.8), (1.8, 0.0)} <= seen


@pytest.mark.parametrize("name, fault, target, message", [
    (BUFFER, "FAKE_NGSPICE_SKIP", "glitch-refine0", r"glitch-refine0-0: ngspice wrote no pulses\.txt"),
    (BUFFER, "FAKE_NGSPICE_SKIP", "A-X-edges1", r"A-X-edges1: ngspice wrote no edges0\.txt, edges1\.txt"),
    (MUX, "FAKE_NGSPICE_SKIP", "S-X-edges3", r"S-X-edges3: ngspice wrote no edges0\.txt"),
    (BUFFER, "FAKE_NGSPICE_GARBLE", "A-X-edges2", r"A_X_edges2/edges0\.txt:\d+: garbled number"),
    (MUX, "FAKE_NGSPICE_GARBLE", "A1-X-edges4", r"A1_X_edges4/edges0\.txt:\d+: garbled number"),
    (BUFFER, "FAKE_NGSPICE_GARBLE", "glitch-coarse-3", r"glitch_coarse_3/pulses\.txt:\d+: garbled number"),
    (MUX, "FAKE_NGSPICE_TRUNCATE", "S-X-edges1", r"S_X_edges1/edges0\.txt:\d+: \d fields where the header has \d+"),
    (MUX, "FAKE_NGSPICE_TRUNCATE", "glitch-bits-5", r"glitch_bits_5/pulses\.txt:\d+: \d fields where the header has 5"),
    (BUFFER, "FAKE_NGSPICE_DROP", "supply5", "tt/leakage: no supply current for state 5"),
    (MUX, "FAKE_NGSPICE_DROP", "level300_2", r"ms_psmux2_1_s4/tt/leakage2: no level of X\[2\] for state 300"),
])
def test_faulty_deck_stops_the_library(tmp_path, monkeypatch, name, fault, target, message):
    fake_on_path(monkeypatch)
    monkeypatch.setenv(fault, target)
    build = tmp_path / "build"
    with pytest.raises(MatchsliceError, match=message):
        characterize(build, slices=(name,))
    assert not (build / "lib").exists()
    assert not list((build / "char" / "tt").glob("*.json"))


def test_a_liberty_fault_leaves_no_record(tmp_path, monkeypatch):
    fake_on_path(monkeypatch)

    def refuse(*_):
        raise MatchsliceError("a Liberty value is missing")

    monkeypatch.setattr(library.liberty, "write", refuse)
    build = tmp_path / "build"
    with pytest.raises(MatchsliceError, match="missing"):
        characterize(build, slices=(BUFFER,))
    assert not (build / "lib").exists()
    assert not (build / "char" / "tt" / f"{BUFFER}.json").exists()


def test_a_cell_without_reset_nets_is_refused_by_name(tmp_path, monkeypatch):
    fake_on_path(monkeypatch)
    folder = CASES / "characterize" / "no_reset"
    build = tmp_path / "build"
    with pytest.raises(MatchsliceError, match=r"no_reset/ms_psbuf_2/cell\.toml: key characterize\.reset_nets: missing"):
        characterize(build, slices=(BUFFER,), cells=folder)
    assert not (build / "char").exists()


def test_a_bracket_too_wide_to_confirm_writes_no_width(tmp_path, monkeypatch):
    # coarse steps of 0.45 with no refinement leave the last confirming width below zero
    fake_on_path(monkeypatch)
    settings = config.read_settings()
    settings = config.Settings(settings.library, settings.slews, settings.loads, config.Glitch(5, 6, 0.45, (), 0.02))
    build = tmp_path / "build"
    with pytest.raises(MatchsliceError, match=r"glitch: high pulses on A: the bracket from [\d.]+ to [\d.]+ ps leaves the narrowest "
                                              r"confirming pulse at -[\d.]+ ps"):
        characterize(build, slices=(BUFFER,), settings=settings)
    assert not (build / "lib").exists()


def test_only_the_glitch_brackets_leave_trtol_at_its_default(built):
    build, _ = built
    decks = sorted((build / "char" / "tt").glob("*/*/deck.sp"))
    glitch = [deck for deck in decks if deck.parent.name.startswith(("glitch_coarse", "glitch_refine"))]
    others = [deck for deck in decks if deck not in glitch]
    assert any(deck.parent.name.startswith("glitch_bits") for deck in others)
    assert glitch and others
    for deck in glitch:
        options = re.findall(r"(?m)^\.option (.*)$", deck.read_text())
        assert options == [ngspice.SEARCH_OPTIONS], deck.parent
        assert "trtol" not in options[0]
    for deck in others:
        assert re.findall(r"(?m)^\.option (.*)$", deck.read_text()) == [ngspice.OPTIONS], deck.parent
