import os
import re
from pathlib import Path

import numpy as np
import pytest

from matchslice import ROOT, liberty
from matchslice.characterize import config

# reads what signoff run left, so it runs after make and signoff run
pytestmark = pytest.mark.built

RUNS = ROOT / "build" / "signoff" / "central" / "spec" / "kitcompare"
KIT = "sky130_fd_sc_hd__buf_2"
PREFIX = "buf2"

# The extracted buf_2 lies between 10% under and 18% over the kit's tables at both corners.
# A factor of 1.4 either way leaves room for that and still fails a delay doubled or halved.
FACTOR = 1.4

# a swapped rise and fall turns the ratio of rise to fall delay upside down, which no common offset does
SHAPE = 0.25


def kit_liberty(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner.label}.lib"


def figures(log):
    assert log.is_file(), f"{log} is missing"
    found, points = {}, {}
    for line in log.read_text().splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line):
            found[match[1]] = float(match[2])
        elif match := re.fullmatch(r"# point (\w+): .*, grid \((\d+), (\d+)\)", line):
            points["" if match[1] == "nominal" else match[1]] = (int(match[2]), int(match[3]))
    assert points, f"{log}: no '# point' lines"
    return found, points


def interpolate(table, index_1, index_2, x, y):
    """Bilinear in the kit's table, as a timer reads it; the point must lie inside the table."""
    index_1, index_2, table = np.asarray(index_1), np.asarray(index_2), np.asarray(table)
    assert index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1], f"({x}, {y}) is outside the kit's table"
    i = min(np.searchsorted(index_1, x, side="right") - 1, len(index_1) - 2)
    j = min(np.searchsorted(index_2, y, side="right") - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def kit_delays(path):
    """{'rise': (index_1 in s, index_2 in F, table in s), 'fall': ...} of buf_2, A to X."""
    library = liberty.read(path)
    for key in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
        assert library.number(key) == 20, f"{path}: {key} is not 20"
    for key in ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        assert library.number(key) == 80, f"{path}: {key} is not 80"
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert library.number(key) == 50, f"{path}: {key} is not 50"
    assert library.number("slew_derate_from_library") == 1, f"{path}: slews are derated"
    assert library.attributes.get("time_unit") == "1ns", f"{path}: time unit is not 1ns"
    assert ("capacitive_load_unit", ["1.0000000000", "pf"]) in library.complex, f"{path}: load unit is not 1 pF"
    arc = liberty.timing(library.one("cell", KIT), "X", "A")
    tables = {}
    for edge in ("rise", "fall"):
        group = arc.one(f"cell_{edge}")
        template = library.one("lu_table_template", group.name)
        assert template.attributes.get("variable_1") == "input_net_transition", f"{path}: {group.name} variable_1"
        assert template.attributes.get("variable_2") == "total_output_net_capacitance", f"{path}: {group.name} variable_2"
        indices = dict(group.complex)
        index_1 = [float(word) * 1e-9 for word in indices["index_1"][0].split(",")]
        index_2 = [float(word) * 1e-12 for word in indices["index_2"][0].split(",")]
        tables[edge] = (index_1, index_2, np.array(group.values()) * 1e-9)
    return tables


def compare(log, corner, settings, tables):
    """[problem] of one run's command.log: each buf_2 delay against the kit's table at the same slew and load."""
    found, points = figures(log)
    problems = []
    for label, (slew_index, load_index) in points.items():
        slew, load = settings.slews[slew_index], settings.loads[load_index]
        measured, expected = {}, {}
        for edge in ("rise", "fall"):
            name = "_".join(part for part in (PREFIX, label, "delay", edge, "ps") if part)
            if name not in found:
                problems.append(f"{log}: no figure {name}")
                continue
            measured[edge] = found[name] * 1e-12
            expected[edge] = interpolate(tables[edge][2], tables[edge][0], tables[edge][1], slew, load)
            ratio = measured[edge] / expected[edge]
            if not 1 / FACTOR <= ratio <= FACTOR:
                problems.append(f"{corner.name} {name}: bench {measured[edge] * 1e12:.1f} ps, kit table "
                                f"{expected[edge] * 1e12:.1f} ps, ratio {ratio:.3f}, more than a factor {FACTOR} off")
        if len(measured) == 2:
            shape = (measured["rise"] / measured["fall"]) / (expected["rise"] / expected["fall"])
            if abs(shape - 1) > SHAPE:
                problems.append(f"{corner.name} point {label or 'nominal'}: rise over fall delay is {measured['rise'] / measured['fall']:.3f} "
                                f"on the bench and {expected['rise'] / expected['fall']:.3f} in the kit's table")
    return problems


def kit_rest(path):
    """buf_2's slew tables, its rise plus fall internal energy table and its input capacitance, in SI units."""
    library = liberty.read(path)
    cell = library.one("cell", KIT)
    arc = liberty.timing(cell, "X", "A")
    found = {}
    for edge in ("rise", "fall"):
        group = arc.one(f"{edge}_transition")
        indices = dict(group.complex)
        index_1 = [float(word) * 1e-9 for word in indices["index_1"][0].split(",")]
        index_2 = [float(word) * 1e-12 for word in indices["index_2"][0].split(",")]
        found[f"slew_{edge}"] = (index_1, index_2, np.array(group.values()) * 1e-9)
    power = liberty.pins(cell)["X"].one("internal_power")
    assert power.attributes.get("related_pin") == "A", f"{path}: buf_2's internal power is not from A"
    tables = []
    for edge in ("rise", "fall"):
        group = power.one(f"{edge}_power")
        indices = dict(group.complex)
        index_1 = [float(word) * 1e-9 for word in indices["index_1"][0].split(",")]
        index_2 = [float(word) * 1e-12 for word in indices["index_2"][0].split(",")]
        tables.append(np.array(group.values()) * 1e-12)
    found["energy"] = (index_1, index_2, tables[0] + tables[1])
    found["capacitance"] = liberty.pins(cell)["A"].number("capacitance") * 1e-12
    return found


def compare_rest(log, corner, settings, kit):
    """[problem] of one run's command.log: buf_2's slews, input capacitance, and rise plus fall internal energy,
    each against the kit's own figure at the same slew and load. Energy is taken as the sum, which does not hang on
    how a library splits the load's share between the two edges."""
    found, points = figures(log)
    problems = []

    def check(name, measured, expected, unit, scale):
        ratio = measured / expected
        if not 1 / FACTOR <= ratio <= FACTOR:
            problems.append(f"{corner.name} {name}: bench {measured * scale:.2f} {unit}, kit {expected * scale:.2f} {unit}, "
                            f"ratio {ratio:.3f}, more than a factor {FACTOR} off")

    for label, (slew_index, load_index) in points.items():
        slew, load = settings.slews[slew_index], settings.loads[load_index]
        names = {key: "_".join(part for part in (PREFIX, label, key, unit) if part)
                 for key, unit in (("slew_rise", "ps"), ("slew_fall", "ps"), ("input_cap", "fF"), ("energy_rise", "fJ"), ("energy_fall", "fJ"))}
        missing = [name for name in names.values() if name not in found]
        if missing:
            problems += [f"{log}: no figure {name}" for name in missing]
            continue
        for edge in ("rise", "fall"):
            index_1, index_2, table = kit[f"slew_{edge}"]
            check(names[f"slew_{edge}"], found[names[f"slew_{edge}"]] * 1e-12, interpolate(table, index_1, index_2, slew, load), "ps", 1e12)
        check(names["input_cap"], found[names["input_cap"]] * 1e-15, kit["capacitance"], "fF", 1e15)
        index_1, index_2, table = kit["energy"]
        both = (found[names["energy_rise"]] + found[names["energy_fall"]]) * 1e-15
        check(f"{PREFIX}_{label + '_' if label else ''}energy_rise_plus_fall", both, interpolate(table, index_1, index_2, slew, load), "fJ", 1e15)
    return problems


def problems_at(name, read, compare_run):
    """Every problem of the kitcompare runs at one corner, against the kit's library of that corner."""
    corner = next(corner for corner in config.read_corners() if corner.name == name)
    folders = sorted(path for path in RUNS.glob(f"{name}*") if path.is_dir())
    assert folders, f"no kitcompare run folder for {name} under {RUNS}; run make and signoff run signoff/central.toml first"
    path = kit_liberty(corner)
    assert path.is_file(), f"{path} is missing"
    kit, settings = read(path), config.read_settings()
    return [problem for folder in folders for problem in compare_run(folder / "command.log", corner, settings, kit)]


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_buf_2_slew_capacitance_and_energy_match_the_kits_figures(name):
    problems = problems_at(name, kit_rest, compare_rest)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_buf_2_delay_matches_the_kits_table(name):
    problems = problems_at(name, kit_delays, compare)
    assert not problems, "\n".join(problems)
