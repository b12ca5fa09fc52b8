import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import MatchsliceError, cdl

BENCH = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "sizing"
CDL = ROOT / "cells" / "ms_psbuf_2" / "ms_psbuf_2.cdl"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
KITCELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}
PULSE_WIDTHS = [20, 50, 100, 200, 400, 600]
PULSE_START = 2e-9
EDGE = 20e-12
INTERNAL = ["intr", "intf", "outr", "outf", "res", "xbar", "weak"]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ideal levels during a hold, by the level of A
HELD = {
    True: {"x": 1, "intr": 1, "intf": 0, "outr": 0, "outf": 0, "res": 1, "xbar": 0, "weak": 0},
    False: {"x": 0, "intr": 1, "intf": 0, "outr": 1, "outf": 1, "res": 0, "xbar": 1, "weak": 1},
}

# holds of the function source: (start, end, level of A, edge)
HOLDS = [
    (2.02e-9, 52e-9, True, "fast"),
    (52.02e-9, 102e-9, False, "fast"),
    (122e-9, 172e-9, True, "slow"),
    (192e-9, 242e-9, False, "slow"),
]


class BenchError(Exception):
    pass


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def read_cdl(path=CDL):
    try:
        subcircuits = cdl.read_cdl(path)
    except MatchsliceError as error:
        raise BenchError(str(error)) from None
    sizes = {}
    for subcircuit in subcircuits.values():
        for instance in subcircuit.instances:
            if instance.w is None or instance.l is None:
                raise BenchError(f"{path}:{instance.line}: device {instance.name} has no w or no l")
            sizes[instance.device] = (instance.w, instance.l, instance.model)
    if not sizes:
        raise BenchError(f"{path}: no device found")
    return sizes


def run_ngspice(deck_name, text, data_name=None, folder=BUILD):
    deck = folder / deck_name
    write_atomic(deck, text)
    log = folder / (deck_name + ".log")
    process = subprocess.Popen(
        ["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
    )
    return process, deck, log, data_name


def finish(job):
    process, deck, log, data_name = job
    output, _ = process.communicate(timeout=1800)
    write_atomic(log, output)
    if process.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise BenchError(f"{deck}: ngspice failed, see {log}")
    if data_name:
        temporary = deck.parent / (data_name + ".tmp")
        if not temporary.exists():
            raise BenchError(f"{deck}: ngspice wrote no {temporary.name}")
        temporary.replace(deck.parent / data_name)
    return output


def pulse_sources(vdd, widths=PULSE_WIDTHS):
    lines = []
    for width in widths:
        for kind, low, high in (("high", 0, vdd), ("low", vdd, 0)):
            name = f"{kind}{width}"
            start = PULSE_START
            points = [0, low, start, low, start + EDGE, high, start + width * 1e-12, high, start + width * 1e-12 + EDGE, low]
            text = " ".join(f"{value:.6g}" for value in points)
            lines.append(f"va_{name} a_{name} 0 pwl({text})")
            lines.append(f"x{name} a_{name} x_{name} vdd 0 ms_psbuf_2")
            lines.append(f"c{name} x_{name} 0 10f")
    return "\n".join(lines)


def function_probes():
    return ["v(a_function)", "v(x_function)"] + [f"v(xfunction.{net})" for net in INTERNAL]


def edge_probes(widths=PULSE_WIDTHS):
    names = ["v(a_delay)", "v(x_delay)", "v(a_buffer)", "v(x_buffer)", "i(va_delay)", "i(va_buffer)"]
    names += [f"v(xdelay.{net})" for net in ("res", "outr", "outf", "intr", "intf")]
    for width in widths:
        for kind in ("high", "low"):
            names += [f"v(a_{kind}{width})", f"v(x_{kind}{width})"]
    return names


def read_data(path, names):
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}:{len(lines)}: {max(len(lines) - 1, 0)} rows of data, too short for a waveform")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise BenchError(f"{path}:1: expected {len(names) + 1} columns, found {len(header)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: garbled row")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled row") from None
        for column, value in zip(columns, values):
            column.append(value)
    data = {"time": columns[0]}
    for name, column in zip(names, columns[1:]):
        data[name] = column
    return data


def crossings(time, values, level, rising, start=0.0, end=float("inf")):
    found = []
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > end:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            at = time[index - 1] + fraction * (time[index] - time[index - 1])
            if start <= at <= end:
                found.append(at)
    return found


def first(time, values, level, rising, start=0.0, end=float("inf")):
    found = crossings(time, values, level, rising, start, end)
    return found[0] if found else None


def must_cross(time, values, level, rising, start, what):
    found = first(time, values, level, rising, start)
    if found is None:
        raise BenchError(f"{what} never crosses {level:.2f} V after {start * 1e9:.3f} ns")
    return found


def sample(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise BenchError(f"no sample at {at}")


def charge(time, current, start, end):
    total = 0.0
    for index in range(1, len(time)):
        if time[index - 1] >= start and time[index] <= end:
            total += 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1])
    return abs(total)


def ordering(time, data, prefix, vdd, start=0.0, end=float("inf")):
    half = vdd / 2
    res, outr, outf = (data[f"v({prefix}.{net})"] for net in ("res", "outr", "outf"))
    margins = {"res rise": [], "res fall": [], "intr restored": [], "intf restored": []}
    for at in crossings(time, res, half, True, start, end):
        outf_fall = must_cross(time, outf, half, False, at, f"{prefix}.outf")
        outr_fall = must_cross(time, outr, half, False, at, f"{prefix}.outr")
        margins["res rise"].append(outf_fall - outr_fall)
    for at in crossings(time, res, half, False, start, end):
        outr_rise = must_cross(time, outr, half, True, at, f"{prefix}.outr")
        outf_rise = must_cross(time, outf, half, True, at, f"{prefix}.outf")
        margins["res fall"].append(outr_rise - outf_rise)

    # the pulse node that fired must be back before the other path is enabled
    intr, intf = data[f"v({prefix}.intr)"], data[f"v({prefix}.intf)"]
    for at in crossings(time, intr, half, False, start, end):
        outf_fall = must_cross(time, outf, half, False, at, f"{prefix}.outf")
        margins["intr restored"].append(outf_fall - must_cross(time, intr, half, True, at, f"{prefix}.intr"))
    for at in crossings(time, intf, half, True, start, end):
        outr_rise = must_cross(time, outr, half, True, at, f"{prefix}.outr")
        margins["intf restored"].append(outr_rise - must_cross(time, intf, half, False, at, f"{prefix}.intf"))
    return margins


def check_function(vdd, data):
    time = data["time"]
    half = vdd / 2
    a, x = data["v(a_function)"], data["v(x_function)"]
    problems = []
    for rising in (True, False):
        a_edges = crossings(time, a, half, rising)
        x_edges = crossings(time, x, half, rising)
        direction = "rising" if rising else "falling"
        if len(x_edges) != len(a_edges):
            problems.append(f"X crosses half supply {len(x_edges)} times {direction} for {len(a_edges)} edges of A")

        # on a slow edge the weak path may move X before A reaches half supply
        for at in x_edges:
            if not any(-12e-9 < at - edge < 2e-9 for edge in a_edges):
                problems.append(f"X crosses half supply {direction} at {at * 1e9:.3f} ns, away from any edge of A")

    # a pulse node may fire late on a slow edge, but never against the level of A
    for net, rising, wrong in (("intr", False, "low"), ("intf", True, "high")):
        for at in crossings(time, data[f"v(xfunction.{net})"], half, rising):
            if (sample(time, a, at) > half) == (wrong == "high"):
                problems.append(f"{net} fires at {at * 1e9:.3f} ns while A is {wrong}")
    worst = {}
    for start, end, high, edge in HOLDS:
        settled = start + (2e-9 if edge == "slow" else 5e-9)
        for net, ideal in HELD[high].items():
            values = data["v(x_function)"] if net == "x" else data[f"v(xfunction.{net})"]
            deviation = max(
                abs(value - ideal * vdd) for t, value in zip(time, values) if settled <= t <= end
            )
            key = (high, net)
            worst[key] = max(worst.get(key, 0.0), deviation)
            if deviation > 0.02 * vdd:
                problems.append(f"{net} off its rail by {deviation * 1e3:.1f} mV in the {edge} A {'high' if high else 'low'} hold")
    return problems, worst


def least_margins(vdd, data, edges):
    margins = ordering(data["time"], data, "xfunction", vdd)
    delay_margins = ordering(edges["time"], edges, "xdelay", vdd)
    for key in margins:
        margins[key] += delay_margins[key]
    empty = [key for key, values in margins.items() if not values]
    if empty:
        raise BenchError(f"no event found for the ordering margin {', '.join(empty)}")
    return {key: min(values) for key, values in margins.items()}


def input_capacitance(vdd, edges):
    time = edges["time"]

    # charge over swing
    capacitance = {}
    for cell, source in (("ms_psbuf_2", "i(va_delay)"), ("buf_2", "i(va_buffer)")):
        rise = charge(time, edges[source], 0.99e-9, 3.0e-9) / vdd
        fall = charge(time, edges[source], 3.99e-9, 6.0e-9) / vdd
        capacitance[cell] = (rise, fall, (rise + fall) / 2)
    return capacitance


def delays(vdd, edges):
    time = edges["time"]
    half = vdd / 2
    found = {}
    for cell, (input_name, output_name) in (("ms_psbuf_2", ("v(a_delay)", "v(x_delay)")), ("buf_2", ("v(a_buffer)", "v(x_buffer)"))):
        a, x = edges[input_name], edges[output_name]
        rise = must_cross(time, x, half, True, 0.9e-9, output_name) - must_cross(time, a, half, True, 0.9e-9, input_name)
        fall = must_cross(time, x, half, False, 3.9e-9, output_name) - must_cross(time, a, half, False, 3.9e-9, input_name)
        found[cell] = (rise, fall)
    return found


def reset_delays(vdd, edges):
    time = edges["time"]
    half = vdd / 2
    x = edges["v(x_delay)"]
    res, outr, outf = (edges[f"v(xdelay.{net})"] for net in ("res", "outr", "outf"))
    x_rise = must_cross(time, x, half, True, 0.9e-9, "x_delay")
    x_fall = must_cross(time, x, half, False, 3.9e-9, "x_delay")
    return {
        "X rise to res rise": must_cross(time, res, half, True, x_rise, "xdelay.res") - x_rise,
        "X rise to outr fall": must_cross(time, outr, half, False, x_rise, "xdelay.outr") - x_rise,
        "X rise to outf fall": must_cross(time, outf, half, False, x_rise, "xdelay.outf") - x_rise,
        "X fall to res fall": must_cross(time, res, half, False, x_fall, "xdelay.res") - x_fall,
        "X fall to outf rise": must_cross(time, outf, half, True, x_fall, "xdelay.outf") - x_fall,
        "X fall to outr rise": must_cross(time, outr, half, True, x_fall, "xdelay.outr") - x_fall,
    }


def glitch_widths(vdd, edges, widths=PULSE_WIDTHS):
    time = edges["time"]
    half = vdd / 2
    glitches = {}
    for kind in ("high", "low"):
        for width in widths:
            x = edges[f"v(x_{kind}{width})"]
            leading = first(time, x, half, kind == "high", PULSE_START)
            trailing = first(time, x, half, kind != "high", leading) if leading is not None else None
            output = 0.0 if leading is None or trailing is None else trailing - leading
            glitches[(kind, width)] = output
    return glitches


def analyse(vdd, data, edges):
    return {
        "function": check_function(vdd, data),
        "ordering": least_margins(vdd, data, edges),
        "capacitance": input_capacitance(vdd, edges),
        "delay": delays(vdd, edges),
        "reset": reset_delays(vdd, edges),
        "glitch": glitch_widths(vdd, edges),
    }


def idsat_deck(sizes):
    values = {name: f"w={w:g} l={l:g}" for name, (w, l, _) in sizes.items()}
    try:
        return Template((BENCH / "idsat.sp").read_text()).substitute(values, models=MODELS, vdd=1.8)
    except KeyError as error:
        raise BenchError(f"{CDL}: no device {error} for idsat.sp") from None


def read_idsat(output):
    currents = {}
    for line in output.splitlines():
        match = re.match(r"\s*i\(v(\w+)\)\s*=\s*(\S+)", line)
        if match:
            currents[match[1]] = abs(float(match[2]))
    expected = ["pull_up", "weak_up", "pull_down", "weak_down", "rise_stack", "rise_keeper", "fall_stack", "fall_keeper", "scale"]
    missing = [name for name in expected if name not in currents]
    if missing:
        raise BenchError(f"idsat.sp: no current printed for {', '.join(missing)}")

    # 0.42 um wide gives about 185 uA, 0.42 m wide would give amperes
    if not 100e-6 < currents["scale"] < 300e-6:
        raise BenchError(f"idsat.sp: a 0.42/0.15 nfet draws {currents['scale'] * 1e6:.1f} uA, so sizes are not read as micrometres")
    return currents


def main():
    sizes = read_cdl()
    BUILD.mkdir(parents=True, exist_ok=True)
    write_atomic(BUILD / ".spiceinit", SPICEINIT)
    probes = {"function": function_probes(), "edges": edge_probes()}
    jobs = {"idsat": run_ngspice("idsat.sp", idsat_deck(sizes))}
    for deck in probes:
        template = Template((BENCH / f"{deck}.sp").read_text())
        for corner, (vdd, temp) in CORNERS.items():
            text = template.substitute(
                corner=corner, models=MODELS, cdl=CDL, kitcells=KITCELLS, vdd=vdd, temp=temp,
                out=f"{deck}_{corner}.data.tmp", probes=" ".join(probes[deck]), pulses=pulse_sources(vdd),
            )
            jobs[(deck, corner)] = run_ngspice(f"{deck}_{corner}.sp", text, f"{deck}_{corner}.data")

    currents = read_idsat(finish(jobs["idsat"]))
    print(f"0.42/0.15 nfet at tt, Vgs = Vds = 1.8 V: {currents['scale'] * 1e6:.1f} uA")
    print("saturation current at tt, Vgs = Vds = 1.8 V (uA)")
    for weak, strong in (("weak_up", "pull_up"), ("weak_down", "pull_down"), ("rise_keeper", "rise_stack"), ("fall_keeper", "fall_stack")):
        print(f"  {weak:12s} {currents[weak] * 1e6:7.1f}  {strong:11s} {currents[strong] * 1e6:7.1f}  ratio {currents[weak] / currents[strong]:.3f}")

    failed = False
    for corner, (vdd, temp) in CORNERS.items():
        data = {}
        for deck in probes:
            finish(jobs[(deck, corner)])
            data[deck] = read_data(BUILD / f"{deck}_{corner}.data", probes[deck])
        report = analyse(vdd, data["function"], data["edges"])
        print(f"\n{corner} {vdd} V {temp} C")
        problems, worst = report["function"]
        print("  function " + ("holds" if not problems else "FAILS"))
        for problem in problems:
            print("    " + problem)
        failed = failed or bool(problems)
        for high in (False, True):
            levels = "  ".join(f"{net} {worst[(high, net)] * 1e3:.1f}" for net in HELD[high])
            print(f"    A {'high' if high else 'low '} worst distance from rail (mV): {levels}")
        capacitance = report["capacitance"]
        for cell, (rise, fall, mean) in capacitance.items():
            print(f"  input capacitance {cell:10s} rise {rise * 1e15:.2f} fF  fall {fall * 1e15:.2f} fF  mean {mean * 1e15:.2f} fF")
        print(f"  input capacitance ratio {capacitance['ms_psbuf_2'][2] / capacitance['buf_2'][2]:.2f}")
        for key, margin in report["ordering"].items():
            print(f"  ordering margin, {key}: {margin * 1e12:.1f} ps")
        for cell, (rise, fall) in report["delay"].items():
            print(f"  delay {cell:10s} rise {rise * 1e12:.1f} ps  fall {fall * 1e12:.1f} ps")
        for key, delay in report["reset"].items():
            print(f"  reset path {key}: {delay * 1e12:.1f} ps")
        for kind in ("high", "low"):
            widths = "  ".join(f"{width}:{report['glitch'][(kind, width)] * 1e12:.0f}" for width in PULSE_WIDTHS)
            print(f"  {kind} pulse, input:output width (ps)  {widths}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"error: {error}")
