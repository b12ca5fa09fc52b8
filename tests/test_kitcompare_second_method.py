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

# kit cell of each figure prefix, the slice compared with it, and the kit's arc that each case of the bench meets;
# the bench moves S with A0 low and A1 high, where the kit's S arc is positive-unate
KITS = {
    "buf2": ("sky130_fd_sc_hd__buf_2", "psbuf", {"": ("A", "positive_unate")}),
    "mux21": ("sky130_fd_sc_hd__mux2_1", "psmux2", {"a0": ("A0", "positive_unate"), "a1": ("A1", "positive_unate"),
                                                    "s": ("S", "positive_unate")}),
}

# The extracted buf_2 lies between 10% under and 18% over the kit's tables at both corners, and mux2_1 between
# 25% under and 33% over. A factor of 1.4 either way leaves room for that and still fails a delay doubled or halved.
FACTOR = 1.4

# A swapped rise and fall turns the ratio of rise to fall delay upside down, which no common offset does.
# mux2_1's falling output runs 25% under the kit's table at ss while its rising output matches, which moves the
# ratio by 0.38; swapped edges move it by a factor of 3.7 or more.
SHAPE = {"buf2": 0.25, "mux21": 0.5}


def kit_liberty(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner.label}.lib"


def figures(log, kit="buf2"):
    """({name: value}, {label: (case, (slew index, load index))}) of one run's command.log, the labels being those
    of the slice compared with kit: its cases at their points, or every point where it has one case."""
    assert log.is_file(), f"{log} is missing"
    found, points, cases = {}, {}, {}
    for line in log.read_text().splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line):
            found[match[1]] = float(match[2])
        elif match := re.fullmatch(r"# point (\w+): .*, grid \((\d+), (\d+)\)", line):
            points["" if match[1] == "nominal" else match[1]] = (int(match[2]), int(match[3]))
        elif match := re.fullmatch(r"# case (\w+) (\w+): .* at point (\w+)", line):
            cases.setdefault(match[1], []).append((match[2], "" if match[3] == "nominal" else match[3]))
    assert points, f"{log}: no '# point' lines"
    chosen = cases.get(KITS[kit][1])
    if not chosen:
        return found, {label: ("", point) for label, point in points.items()}
    assert all(point in points for _, point in chosen), f"{log}: a case stands at a point with no '# point' line"
    return found, {"_".join(part for part in (case, point) if part): (case, points[point]) for case, point in chosen}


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


def kit_arc(cell, pin, sense):
    arcs = [group for group in liberty.pins(cell)["X"].all("timing")
            if group.attributes.get("related_pin") == pin and group.attributes.get("timing_sense") == sense]
    assert len(arcs) == 1, f"{cell.name} has {len(arcs)} {sense} arcs from {pin} to X"
    return arcs[0]


def indexed(group, time_scale):
    indices = dict(group.complex)
    index_1 = [float(word) * 1e-9 for word in indices["index_1"][0].split(",")]
    index_2 = [float(word) * 1e-12 for word in indices["index_2"][0].split(",")]
    return index_1, index_2, np.array(group.values()) * time_scale


def kit_delays(path, kit="buf2"):
    """{case: {'rise': (index_1 in s, index_2 in F, table in s), 'fall': ...}} of the kit cell, each case's pin to X."""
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
    cell_name, _, cases = KITS[kit]
    cell = library.one("cell", cell_name)
    tables = {}
    for case, (pin, sense) in cases.items():
        arc = kit_arc(cell, pin, sense)
        for edge in ("rise", "fall"):
            group = arc.one(f"cell_{edge}")
            template = library.one("lu_table_template", group.name)
            assert template.attributes.get("variable_1") == "input_net_transition", f"{path}: {group.name} variable_1"
            assert template.attributes.get("variable_2") == "total_output_net_capacitance", f"{path}: {group.name} variable_2"
            tables.setdefault(case, {})[edge] = indexed(group, 1e-9)
    return tables


def compare(log, corner, settings, tables, kit="buf2"):
    """[problem] of one run's command.log: each delay of the kit cell against the kit's table at the same slew and load."""
    found, labels = figures(log, kit)
    problems = []
    for label, (case, (slew_index, load_index)) in labels.items():
        slew, load = settings.slews[slew_index], settings.loads[load_index]
        measured, expected = {}, {}
        for edge in ("rise", "fall"):
            name = "_".join(part for part in (kit, label, "delay", edge, "ps") if part)
            if name not in found:
                problems.append(f"{log}: no figure {name}")
                continue
            measured[edge] = found[name] * 1e-12
            index_1, index_2, table = tables[case][edge]
            expected[edge] = interpolate(table, index_1, index_2, slew, load)
            ratio = measured[edge] / expected[edge]
            if not 1 / FACTOR <= ratio <= FACTOR:
                problems.append(f"{corner.name} {name}: bench {measured[edge] * 1e12:.1f} ps, kit table "
                                f"{expected[edge] * 1e12:.1f} ps, ratio {ratio:.3f}, more than a factor {FACTOR} off")
        if len(measured) == 2:
            shape = (measured["rise"] / measured["fall"]) / (expected["rise"] / expected["fall"])
            if abs(shape - 1) > SHAPE[kit]:
                problems.append(f"{corner.name} point {label or 'nominal'}: rise over fall delay is {measured['rise'] / measured['fall']:.3f} "
                                f"on the bench and {expected['rise'] / expected['fall']:.3f} in the kit's table")
    return problems


def kit_rest(path, kit="buf2"):
    """{case: the slew tables of its arc, the rise plus fall internal energy table from its pin and that pin's
    capacitance}, in SI units."""
    library = liberty.read(path)
    cell_name, _, cases = KITS[kit]
    cell = library.one("cell", cell_name)
    found = {}
    for case, (pin, sense) in cases.items():
        arc = kit_arc(cell, pin, sense)
        rest = {f"slew_{edge}": indexed(arc.one(f"{edge}_transition"), 1e-9) for edge in ("rise", "fall")}
        powers = [group for group in liberty.pins(cell)["X"].all("internal_power") if group.attributes.get("related_pin") == pin]
        assert len(powers) == 1, f"{path}: {cell_name} has {len(powers)} internal power groups from {pin}"
        rise, fall = (indexed(powers[0].one(f"{edge}_power"), 1e-12) for edge in ("rise", "fall"))
        rest["energy"] = (rise[0], rise[1], rise[2] + fall[2])

        # mux2_1 books the energy of its own S inverter on the S pin, per S edge, so it joins the output's
        inputs = liberty.pins(cell)[pin].all("internal_power")
        if inputs:
            assert len(inputs) == 1, f"{path}: {cell_name} has {len(inputs)} internal power groups on {pin}"
            rise, fall = (inputs[0].one(f"{edge}_power") for edge in ("rise", "fall"))
            index = [float(word) * 1e-9 for word in dict(rise.complex)["index_1"][0].split(",")]
            rest["pin_energy"] = (index, (np.array(rise.values()[0]) + np.array(fall.values()[0])) * 1e-12)
        rest["capacitance"] = liberty.pins(cell)[pin].number("capacitance") * 1e-12
        found[case] = rest
    return found


def compare_rest(log, corner, settings, kit_figures, kit="buf2"):
    """[problem] of one run's command.log: the kit cell's slews, input capacitance, and rise plus fall internal energy,
    each against the kit's own figure at the same slew and load. Energy is taken as the sum, which does not hang on
    how a library splits the load's share between the two edges, or between the output and the input pin."""
    found, labels = figures(log, kit)
    problems = []

    def check(name, measured, expected, unit, scale):
        ratio = measured / expected
        if not 1 / FACTOR <= ratio <= FACTOR:
            problems.append(f"{corner.name} {name}: bench {measured * scale:.2f} {unit}, kit {expected * scale:.2f} {unit}, "
                            f"ratio {ratio:.3f}, more than a factor {FACTOR} off")

    for label, (case, (slew_index, load_index)) in labels.items():
        slew, load = settings.slews[slew_index], settings.loads[load_index]
        rest = kit_figures[case]
        names = {key: "_".join(part for part in (kit, label, key, unit) if part)
                 for key, unit in (("slew_rise", "ps"), ("slew_fall", "ps"), ("input_cap", "fF"), ("energy_rise", "fJ"), ("energy_fall", "fJ"))}
        missing = [name for name in names.values() if name not in found]
        if missing:
            problems += [f"{log}: no figure {name}" for name in missing]
            continue
        for edge in ("rise", "fall"):
            index_1, index_2, table = rest[f"slew_{edge}"]
            check(names[f"slew_{edge}"], found[names[f"slew_{edge}"]] * 1e-12, interpolate(table, index_1, index_2, slew, load), "ps", 1e12)
        check(names["input_cap"], found[names["input_cap"]] * 1e-15, rest["capacitance"], "fF", 1e15)
        index_1, index_2, table = rest["energy"]
        expected = interpolate(table, index_1, index_2, slew, load)
        if "pin_energy" in rest:
            index, values = rest["pin_energy"]
            assert index[0] <= slew <= index[-1], f"{slew} is outside the kit's table"
            expected += float(np.interp(slew, index, values))
        both = (found[names["energy_rise"]] + found[names["energy_fall"]]) * 1e-15
        check(f"{kit}_{label + '_' if label else ''}energy_rise_plus_fall", both, expected, "fJ", 1e15)
    return problems


def run_folders(name):
    folders = sorted(path for path in RUNS.glob(f"{name}*") if path.is_dir())
    assert folders, f"no kitcompare run folder for {name} under {RUNS}; run make and signoff run signoff/central.toml first"
    return folders


def problems_at(name, read, compare_run, kit="buf2"):
    """Every problem of the kitcompare runs at one corner, against the kit's library of that corner."""
    corner = next(corner for corner in config.read_corners() if corner.name == name)
    folders = run_folders(name)
    path = kit_liberty(corner)
    assert path.is_file(), f"{path} is missing"
    tables, settings = read(path, kit), config.read_settings()
    problems = []
    for folder in folders:
        found, _ = figures(folder / "command.log", kit)
        if not any(figure.startswith(f"{kit}_") for figure in found):
            problems.append(f"{folder / 'command.log'}: no figure of {kit}; the kitcompare bench lists the slice of "
                            f"{KITS[kit][1]} among its cells")
            continue
        problems += compare_run(folder / "command.log", corner, settings, tables, kit)
    return problems


@pytest.mark.parametrize("kit", ["buf2", "mux21"])
@pytest.mark.parametrize("name", ["tt", "ss"])
def test_kit_slew_capacitance_and_energy_match_the_kits_figures(name, kit):
    problems = problems_at(name, kit_rest, compare_rest, kit)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("kit", ["buf2", "mux21"])
@pytest.mark.parametrize("name", ["tt", "ss"])
def test_kit_delay_matches_the_kits_table(name, kit):
    problems = problems_at(name, kit_delays, compare, kit)
    assert not problems, "\n".join(problems)


# The mux's shared S runs through the bench's own deck and its share of energy and charge, which the kit comparison
# does not reach. The characteriser measures the same arcs its own way for the project's library, so each of the
# slice's figures is held against that library at the same point, with the timing group of the case's side state.
OWN_ARCS = {"a0": ("A0[{bit}]", "!S&!A1[{bit}]"), "a1": ("A1[{bit}]", "S&!A0[{bit}]"), "s": ("S", None)}
OWN_FACTOR = 1.25
OWN_SHAPE = 0.25


def own_table(library, group, scale):
    template = library.all("lu_table_template") + library.all("power_lut_template")
    found = [entry for entry in template if entry.name == group.name]
    assert len(found) == 1, f"{library.name}: no single template {group.name}"
    indices = dict(found[0].complex)
    index_1 = [float(word) * 1e-9 for word in indices["index_1"][0].split(",")]
    index_2 = [float(word) * 1e-12 for word in indices["index_2"][0].split(",")]
    return index_1, index_2, np.array(group.values()) * scale


def own_group(pins, kind, bit, related, when):
    groups = [group for group in pins[f"X[{bit}]"].all(kind) if group.attributes.get("related_pin") == related
              and group.attributes.get("when") == when]
    assert len(groups) == 1, f"X[{bit}] has {len(groups)} {kind} groups from {related} when {when}"
    return groups[0]


def compare_own(log, corner, settings, library, bits=4):
    """[problem] of one run's command.log: each psmux2 delay, slew, input capacitance and rise plus fall energy against
    the project's library, the mean over the bits where the library has a group a bit."""
    found, labels = figures(log, "mux21")
    problems = []
    cell = library.one("cell", "ms_psmux2_1_s4")
    pins = liberty.pins(cell)

    def check(name, measured, expected, unit, scale):
        ratio = measured / expected
        if not 1 / OWN_FACTOR <= ratio <= OWN_FACTOR:
            problems.append(f"{corner.name} {name}: bench {measured * scale:.2f} {unit}, library {expected * scale:.2f} {unit}, "
                            f"ratio {ratio:.3f}, more than a factor {OWN_FACTOR} off")

    for label, (case, (slew_index, load_index)) in labels.items():
        slew, load = settings.slews[slew_index], settings.loads[load_index]
        related, when = OWN_ARCS[case]
        names = {key: "_".join(part for part in ("psmux2", label, key, unit) if part)
                 for key, unit in (("delay_rise", "ps"), ("delay_fall", "ps"), ("slew_rise", "ps"), ("slew_fall", "ps"),
                                   ("input_cap", "fF"), ("pin_cap", "fF"), ("energy_rise", "fJ"), ("energy_fall", "fJ"))}
        if case != "s":
            del names["pin_cap"]
        missing = [name for name in names.values() if name not in found]
        if missing:
            problems += [f"{log}: no figure {name}" for name in missing]
            continue
        expected = {}
        for key, kind, table in (("delay_rise", "timing", "cell_rise"), ("delay_fall", "timing", "cell_fall"),
                                 ("slew_rise", "timing", "rise_transition"), ("slew_fall", "timing", "fall_transition"),
                                 ("energy_rise", "internal_power", "rise_power"), ("energy_fall", "internal_power", "fall_power")):
            values = []
            for bit in range(bits):
                group = own_group(pins, kind, bit, related.format(bit=bit), when and when.format(bit=bit)).one(table)
                index_1, index_2, values_table = own_table(library, group, 1e-9 if kind == "timing" else 1e-12)
                values.append(interpolate(values_table, index_1, index_2, slew, load))
            expected[key] = float(np.mean(values))
        for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
            check(names[key], found[names[key]] * 1e-12, expected[key], "ps", 1e12)
        shape = (found[names["delay_rise"]] / found[names["delay_fall"]]) / (expected["delay_rise"] / expected["delay_fall"])
        if abs(shape - 1) > OWN_SHAPE:
            problems.append(f"{corner.name} psmux2 {label}: rise over fall delay is "
                            f"{found[names['delay_rise']] / found[names['delay_fall']]:.3f} on the bench and "
                            f"{expected['delay_rise'] / expected['delay_fall']:.3f} in the library")
        both = (found[names["energy_rise"]] + found[names["energy_fall"]]) * 1e-15
        check(f"psmux2_{label}_energy_rise_plus_fall", both, expected["energy_rise"] + expected["energy_fall"], "fJ", 1e15)
        if case == "s":
            # the library's S is the median over both side states, and the one with A0 high draws half as much again as the bench's
            expected = pins["S"].number("capacitance") * 1e-12
            for what, measured in ((names["pin_cap"], found[names["pin_cap"]] * 1e-15),
                                   (f"{names['input_cap']} times {bits}", found[names["input_cap"]] * bits * 1e-15)):
                if not 1 / FACTOR <= measured / expected <= FACTOR:
                    problems.append(f"{corner.name} {what}: bench {measured * 1e15:.2f} fF, library {expected * 1e15:.2f} fF, "
                                    f"ratio {measured / expected:.3f}, more than a factor {FACTOR} off")
        else:
            capacitance = np.mean([pins[related.format(bit=bit)].number("capacitance") for bit in range(bits)]) * 1e-12
            check(names["input_cap"], found[names["input_cap"]] * 1e-15, capacitance, "fF", 1e15)
    return problems


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_mux_slice_figures_match_the_projects_library(name):
    corner = next(corner for corner in config.read_corners() if corner.name == name)
    settings = config.read_settings()
    path = ROOT / "build" / "lib" / f"{settings.library_name(corner)}.lib"
    assert path.is_file(), f"{path} is missing; run make"
    library = liberty.read(path)
    problems = []
    for folder in run_folders(name):
        found, labels = figures(folder / "command.log", "mux21")
        if not any(figure.startswith("psmux2_") for figure in found):
            problems.append(f"{folder / 'command.log'}: no figure of psmux2; the kitcompare bench lists ms_psmux2_1_s4 among its cells")
            continue
        problems += compare_own(folder / "command.log", corner, settings, library)
    assert not problems, "\n".join(problems)
