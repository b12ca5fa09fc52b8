import math
import os
import statistics
import sys
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError
from matchslice.bench import (BenchError, Case, Slice, check_ports, direction, environment, header as bench_header,
                              held_sources, is_spine, slices_in, supply)
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, edges, ngspice
from matchslice.characterize.dut import node, read_dut
from matchslice.characterize.waves import read_wrdata
from matchslice.checks.tracks import read_lef

BUILD = ROOT / "build"
JOBS = 2

# grid point of each figure label, the unlabelled one being the Verilog specify point
POINTS = {"": (1, 1), "heavy": (1, 4), "slow": (3, 2)}

# figure prefix and cases of each slice, compared with the kit cell named in its cell.toml. The mux holds the other
# data input low, and S moves X with A0 low and A1 high, so that X follows S as in the kit's positive-unate S arc.
SLICES = {
    "ms_psbuf_2_s4": Slice("psbuf", (Case("", "A"),)),
    "ms_psmux2_1_s4": Slice("psmux2", (
        Case("a0", "A0", held=(("S", 0), ("A1", 0))),
        Case("a1", "A1", held=(("S", 1), ("A0", 0))),
        Case("s", "S", held=(("A0", 0), ("A1", 1))),
    )),
}

# the points that a slice takes where it takes fewer than all; the mux is compared at the specify point alone
LABELS = {"ms_psmux2_1_s4": ("",)}
SPINE_WAVES = "spine.txt"

QUANTITIES = (
    ("delay_rise", "ps"), ("delay_fall", "ps"),
    ("slew_rise", "ps"), ("slew_fall", "ps"),
    ("input_cap", "fF"),
    ("energy_rise", "fJ"), ("energy_fall", "fJ"),
    ("supply_energy_rise", "fJ"), ("supply_energy_fall", "fJ"),
)
SCALE = {"ps": 1e12, "fF": 1e15, "fJ": 1e15}


def kit_prefix(cell):
    """sky130_fd_sc_hd__buf_2 prints as buf2."""
    return cell.split("__")[-1].replace("_", "")


def kit_lef(cell, pdk_root=None):
    library = cell.split("__")[0]
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.ref" / library / "lef" / f"{library}.lef"


def area(path, cell):
    """Width times height of MACRO cell, in um2."""
    path = Path(path)
    try:
        macros = read_lef(path)
    except MatchsliceError as error:
        raise BenchError(str(error)) from None
    macro = macros.get(cell)
    if macro is None:
        raise BenchError(f"{path}: no MACRO {cell}")
    if macro.size is None:
        raise BenchError(f"{path}: MACRO {cell} has no SIZE")
    width, height = macro.size
    if not (width > 0 and height > 0):
        raise BenchError(f"{path}: MACRO {cell} has SIZE {width} BY {height}")
    return width * height


def kit_netlist(cell, build=BUILD):
    path = Path(build) / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing; run make, which extracts it with signoff extract signoff/kit.toml {cell}")
    return path


def grid_points(settings, points=POINTS):
    found = {}
    for label, (slew_index, load_index) in points.items():
        if not (0 <= slew_index < len(settings.slews) and 0 <= load_index < len(settings.loads)):
            raise BenchError(f"{config.SETTINGS}: the grid has no point ({slew_index}, {load_index})")
        found[label] = edges.Point(slew_index, load_index, settings.slews[slew_index], settings.loads[load_index])
    return found


def arc_of(cell):
    """The single-input arc of a one-output cell."""
    if len(cell.outputs) != 1:
        raise BenchError(f"{cell.path}: {len(cell.outputs)} outputs; the bench compares one-output cells")
    return edges.arc_of(cell, cell.outputs[0])


def arc_for(cell, case):
    """The arc of one case, its sense from the cell's function with the case's inputs held."""
    if case.output not in cell.outputs:
        raise BenchError(f"{cell.path}: no output {case.output}")
    rises = direction(cell.function(case.output), case, 0)
    return edges.Arc(case.related, case.output, "positive_unate" if rises else "negative_unate", held=case.held)


def summarise(pairs, arc, point, vdd):
    """Figures of one point in SI units, the mean over the bits measured. pairs holds (rise input Edge, fall input Edge)."""
    if not pairs:
        raise BenchError("no bit was measured at the point")
    rising = 0 if arc.output_rises(True) else 1
    found = {}
    for edge, turn in (("rise", rising), ("fall", 1 - rising)):
        found[f"delay_{edge}"] = statistics.fmean(pair[turn].delay for pair in pairs)
        found[f"slew_{edge}"] = statistics.fmean(pair[turn].slew for pair in pairs)
        found[f"energy_{edge}"] = statistics.fmean(pair[turn].energy for pair in pairs)

    # put back the load's C V^2, which the characteriser leaves out of a rising output's energy
    found["supply_energy_rise"] = found["energy_rise"] + point.load * vdd ** 2
    found["supply_energy_fall"] = found["energy_fall"]
    found["input_cap"] = statistics.fmean(edge.capacitance for pair in pairs for edge in pair)
    return found


def name(prefix, label, quantity, unit):
    return "_".join(part for part in (prefix, label, quantity, unit) if part)


def usable(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def raw_lines(prefix, measured):
    """'name = value' for each quantity of each point, in the unit that the name carries."""
    lines = []
    for label, values in measured.items():
        for quantity, unit in QUANTITIES:
            value = values.get(quantity)
            if not usable(value):
                raise BenchError(f"{name(prefix, label, quantity, unit)}: {value!r} is not a positive number")
            lines.append(f"{name(prefix, label, quantity, unit)} = {value * SCALE[unit]:.4g}")
    return lines


def ratio(what, mine, theirs):
    for value in (mine, theirs):
        if not usable(value):
            raise BenchError(f"{what}: {value!r} is not a positive number, so no ratio is printed")
    return mine / theirs


def ratio_lines(prefix, mine, theirs):
    lines = []
    for label in mine:
        if label not in theirs:
            raise BenchError(f"{prefix}: the kit cell has no figures at point {label or 'nominal'}")
        for quantity, _ in QUANTITIES:
            what = name(prefix, label, quantity, "ratio")
            lines.append(f"{what} = {ratio(what, mine[label].get(quantity), theirs[label].get(quantity)):.4g}")
    return lines


def area_lines(prefix, kit, slice_area, bits, kit_area):
    what = f"{prefix}_area_per_bit_ratio"
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise BenchError(f"{what}: {bits!r} bits")
    if not usable(slice_area):
        raise BenchError(f"{what}: slice area {slice_area!r} is not a positive number, so no ratio is printed")
    per_bit = slice_area / bits
    value = ratio(what, per_bit, kit_area)
    return [f"{prefix}_area_um2 = {slice_area:.4f}", f"{prefix}_area_per_bit_um2 = {per_bit:.4f}",
            f"{kit}_area_um2 = {kit_area:.4f}", f"{what} = {value:.4g}"]


def decks(dut, arc, points, bits, corner, header, folder, prefix):
    """[(deck, [(label, transient)])] of one cell. Every bit of a slice takes each point."""
    labels = list(points)
    transients = [edges.Transient([points[label]] * bits) for label in labels]
    runs = edges.decks(dut, corner, arc, transients, f"kitcompare {dut.name} {corner.name} ", Path(folder) / f"{prefix}_", header)
    found, taken = [], 0
    for deck, group in runs:
        found.append((deck, list(zip(labels[taken:taken + len(group)], group))))
        taken += len(group)
    return found


def read_decks(runs, arc, vdd):
    """{label: figures}, the mean over the bits at each point."""
    measured = {}
    for deck, group in runs:
        for index, (label, transient) in enumerate(group):
            found = edges.analyse(Path(deck.folder) / deck.outputs[index], transient, arc, vdd, f"deck {deck.name}")
            measured[label] = summarise(list(found.values()), arc, transient.points[0], vdd)
    return measured


def spine_probes(arc, bits):
    pin = node(arc.related)
    return [f"v({pin})", *(f"v({node(f'{arc.output}[{bit}]')})" for bit in range(bits)), f"i(v{pin})", "i(vvdd)"]


def spine_decks(dut, arc, points, bits, corner, header, folder, prefix):
    """[(deck, [(label, transient)])] of an input that every bit shares, a deck a point. Each edge of the input moves
    every bit's output at once, so the run takes the one-bit slots of the characteriser's transients."""
    case = Case("", arc.related, arc.output, arc.held)
    check_ports(dut, case, bits)
    pin = node(arc.related)
    names = " ".join(spine_probes(arc, bits))
    found = []
    for index, (label, point) in enumerate(points.items()):
        transient = edges.Transient([point])
        ramps = [(at, point.ramp) for at in transient.times[0]]
        points_of_input = ngspice.ramp_points(0, ramps, corner.vdd) + [(transient.end * 2, 0.0)]
        title = f"kitcompare {dut.name} {corner.name} {arc.related} {label or 'nominal'}"
        lines = [f"* {title}", header, dut.include(), dut.instance(), dut.supplies(corner.vdd),
                 f"v{pin} {pin} 0 {ngspice.pwl(points_of_input)}"]
        lines += [f"cload_{bit} {node(f'{arc.output}[{bit}]')} 0 {point.load:.6e}" for bit in range(bits)]
        lines += held_sources(dut, case, bits, corner.vdd)
        lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {names}",
                  f"tran 10p {transient.end + edges.TAIL:.6e} 0 {ngspice.LONGEST_STEP:g}", f"wrdata {SPINE_WAVES} {names}",
                  "quit", ".endc", ".end", ""]
        deck = ngspice.Deck(title, Path(folder) / f"{prefix}_{index}", "\n".join(lines), [SPINE_WAVES])
        found.append((deck, [(label, transient)]))
    return found


def share(edge, output_rises, point, vdd, bits):
    """One bit's share of an edge that moved every bit: the supply's energy and the input's charge split evenly.
    The edge as measured holds the load's C V^2 of all bits but one on a rising output."""
    energy = edge.energy - (bits - 1) * point.load * vdd ** 2 if output_rises else edge.energy
    return edges.Edge(edge.delay, edge.slew, energy / bits, edge.capacitance / bits)


def read_spine(runs, arc, vdd, bits):
    """{label: figures} of a shared input: the mean delay and slew over the bits, and a bit's share of the energy and
    of the input capacitance. Each bit is handed to the characteriser's measure as the one bit of a one-bit run."""
    pin = node(arc.related)
    one_bit = edges.probes(arc, 1)
    measured = {}
    for deck, group in runs:
        for label, transient in group:
            waves = read_wrdata(Path(deck.folder) / SPINE_WAVES, spine_probes(arc, bits))
            point, pairs = transient.points[0], []
            for bit in range(bits):
                columns = [waves.time, waves[f"v({pin})"], waves[f"v({node(f'{arc.output}[{bit}]')})"], waves[f"i(v{pin})"],
                           waves["i(vvdd)"]]
                view = Path(deck.folder) / f"bit{bit}.txt"
                rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
                view.write_text(" ".join(["time", *one_bit]) + "\n" + "\n".join(rows) + "\n")
                rise, fall = edges.analyse(view, transient, arc, vdd, f"deck {deck.name} ({arc.output}[{bit}] read as bit 0)")[0]
                pairs.append((share(rise, arc.output_rises(True), point, vdd, bits),
                              share(fall, arc.output_rises(False), point, vdd, bits)))
            measured[label] = summarise(pairs, arc, point, vdd)
    return measured


def case_lines(prefix, case, labels):
    held = " ".join(f"{port}={level}" for port, level in case.held)
    return [f"# case {prefix} {case.label}: {case.related} with {held} at point {label or 'nominal'}" for label in labels]


def measure(slice_dut, kit_dut, cell, entry, points, bits, corner, text, folder, kit):
    """({label: slice figures}, {label: kit figures}, {label: whole pin capacitance of a shared input}) of every case
    at every point, the label joining the case's and the point's."""
    runs = []
    for case in entry.cases:
        arc = arc_for(cell, case)
        prefix = "_".join(part for part in (entry.prefix, case.label) if part)
        spine = is_spine(slice_dut, case.related, bits)
        if spine:
            mine = spine_decks(slice_dut, arc, points, bits, corner, text, folder, prefix)
        else:
            mine = decks(slice_dut, arc, points, bits, corner, text, folder, prefix)
        theirs = decks(kit_dut, arc, points, 1, corner, text, folder, "_".join(part for part in (kit, case.label) if part))
        runs.append((case, arc, spine, mine, theirs))
    ngspice.run([deck for *_, mine, theirs in runs for deck, _ in mine + theirs], JOBS)

    mine, theirs, pins = {}, {}, {}
    for case, arc, spine, slice_runs, kit_runs in runs:
        found = read_spine(slice_runs, arc, corner.vdd, bits) if spine else read_decks(slice_runs, arc, corner.vdd)
        for label, values in found.items():
            joined = "_".join(part for part in (case.label, label) if part)
            mine[joined] = values
            if spine:
                pins[joined] = values["input_cap"] * bits
        for label, values in read_decks(kit_runs, arc, corner.vdd).items():
            theirs["_".join(part for part in (case.label, label) if part)] = values
    return mine, theirs, pins


def main(build=BUILD):
    # signoff's inputs
    netlist = Path(environment("SIGNOFF_NETLIST"))
    header = Path(environment("SIGNOFF_HEADER"))
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = supply()
    text = bench_header(header)

    # the header sets models and temperature, so the corner carries only its name and supply
    corner = config.Corner(environment("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_PROCESS", ""), vdd, math.nan)

    points = grid_points(config.read_settings())
    for label, point in points.items():
        print(f"# point {label or 'nominal'}: input slew {point.slew * 1e12:.0f} ps, load {point.load * 1e15:.0f} fF, "
              f"grid ({point.slew_index}, {point.load_index})")

    for cell_name in slices_in(netlist, SLICES):
        entry, cell = SLICES[cell_name], cell_of_slice(cell_name)
        if not cell.compare:
            raise BenchError(f"{cell.path}: no compare cell of the kit")
        kit, prefix = kit_prefix(cell.compare), entry.prefix
        slice_dut = read_dut(netlist, cell_name)
        kit_dut = read_dut(kit_netlist(cell.compare, build), cell.compare)
        slice_area = area(Path(build) / "lef" / f"{cell_name}.lef", cell_name)
        kit_area = area(kit_lef(cell.compare), cell.compare)
        bits = len(slice_dut.bits(entry.cases[0].output))
        chosen = {label: points[label] for label in LABELS.get(cell_name, points)}
        print(f"# {cell_name}: all {bits} bits take each point, and its figures are the mean over the bits")
        for case in entry.cases:
            if case.label:
                print("\n".join(case_lines(prefix, case, chosen)))
            if is_spine(slice_dut, case.related, bits):
                print(f"# {cell_name}: {case.related} moves every bit at once, and its energy and capacitance are a bit's share")

        # both cells at every point, then ratios
        mine, theirs, pins = measure(slice_dut, kit_dut, cell, entry, chosen, bits, corner, text, folder, kit)
        lines = raw_lines(prefix, mine) + raw_lines(kit, theirs)
        lines += [f"{name(prefix, label, 'pin_cap', 'fF')} = {value * 1e15:.4g}" for label, value in pins.items()]
        lines += ratio_lines(prefix, mine, theirs) + area_lines(prefix, kit, slice_area, bits, kit_area)
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MatchsliceError) as error:
        sys.exit(f"kitcompare: error: {error}")
