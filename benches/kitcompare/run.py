import math
import os
import statistics
import sys
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError
from matchslice.bench import BenchError, environment, header as bench_header, slices_in, supply
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, edges, ngspice
from matchslice.characterize.dut import read_dut
from matchslice.checks.tracks import read_lef

BUILD = ROOT / "build"
JOBS = 2

# grid point of each figure label, the unlabelled one being the Verilog specify point
POINTS = {"": (1, 1), "heavy": (1, 4), "slow": (3, 2)}

# figure prefix of each slice, compared with the kit cell named in its cell.toml
SLICES = {"ms_psbuf_2_s4": "psbuf"}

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
        prefix, cell = SLICES[cell_name], cell_of_slice(cell_name)
        if not cell.compare:
            raise BenchError(f"{cell.path}: no compare cell of the kit")
        kit, arc = kit_prefix(cell.compare), arc_of(cell)
        slice_dut = read_dut(netlist, cell_name)
        kit_dut = read_dut(kit_netlist(cell.compare, build), cell.compare)
        slice_area = area(Path(build) / "lef" / f"{cell_name}.lef", cell_name)
        kit_area = area(kit_lef(cell.compare), cell.compare)
        bits = len(slice_dut.bits(arc.related))
        print(f"# {cell_name}: all {bits} bits take each point, and its figures are the mean over the bits")

        # both cells at every point
        slice_runs = decks(slice_dut, arc, points, bits, corner, text, folder, prefix)
        kit_runs = decks(kit_dut, arc, points, 1, corner, text, folder, kit)
        ngspice.run([deck for deck, _ in slice_runs + kit_runs], JOBS)
        mine, theirs = read_decks(slice_runs, arc, vdd), read_decks(kit_runs, arc, vdd)

        # figures, then ratios
        lines = raw_lines(prefix, mine) + raw_lines(kit, theirs) + ratio_lines(prefix, mine, theirs)
        lines += area_lines(prefix, kit, slice_area, bits, kit_area)
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MatchsliceError) as error:
        sys.exit(f"kitcompare: error: {error}")
