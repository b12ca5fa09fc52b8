import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))

import run as sizing
from run import BenchError

CDL = sizing.ROOT / "cells" / "ms_psmux2_1" / "ms_psmux2_1.cdl"
BUILD = sizing.BUILD / "mux"
LOAD = "10f"
EDGE = 50e-12
PULSE_EDGE = 20e-12
PULSE_WIDTHS = [20, 50, 100, 200, 400, 600]
N_WIDTHS = [0.42, 0.64, 0.84]
P_WIDTHS = [0.42, 0.64, 0.84, 1.33]

# each stimulus: (name, pins held, the pin that moves); edges at 1 ns and 4 ns
CASES = {
    "a0": ({"s": 0, "a1": 0}, "a0"),
    "a1": ({"s": 1, "a0": 0}, "a1"),
    "follow": ({"a0": 0, "a1": 1}, "s"),
    "oppose": ({"a0": 1, "a1": 0}, "s"),
}
CELLS = {"mux": "ms_psmux2_1", "kit": "mux2_1"}
EDGE_TIMES = (1e-9, 4e-9)
STOP = 7e-9
PULSE_STOP = 4e-9


def instance(cell, prefix, nodes):
    a0, a1, s, x = (nodes[pin] for pin in ("a0", "a1", "s", "x"))
    if cell == "mux":
        return f"x{prefix} {a0} {a1} {s} {x} vdd 0 ms_psmux2_1"
    return f"x{prefix} {a0} {a1} {s} 0 0 vdd vdd {x} sky130_fd_sc_hd__mux2_1"


def pwl(points):
    return "pwl(" + " ".join(f"{value:.6g}" for point in points for value in point) + ")"


def edge_stimuli(vdd):
    lines = []
    for case, (held, moving) in CASES.items():
        for cell in CELLS:
            prefix = f"{cell}_{case}"
            nodes = {pin: f"{pin}_{prefix}" for pin in ("a0", "a1", "s", "x")}
            for pin, level in held.items():
                lines.append(f"v{pin}_{prefix} {nodes[pin]} 0 {level * vdd:g}")
            rise, fall = EDGE_TIMES
            points = [(0, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0)]
            lines.append(f"v{moving}_{prefix} {nodes[moving]} 0 {pwl(points)}")
            lines.append(instance(cell, prefix, nodes))
            lines.append(f"c{prefix} {nodes['x']} 0 {LOAD}")
    return "\n".join(lines)


def edge_probes():
    names = []
    for case, (_, moving) in CASES.items():
        for cell in CELLS:
            prefix = f"{cell}_{case}"
            names += [f"v({moving}_{prefix})", f"v(x_{prefix})", f"i(v{moving}_{prefix})"]
    return names


def pulse_stimuli(vdd, widths=PULSE_WIDTHS):
    """Single pulses on A0 while it is selected and on S while A0 is low and A1 high."""
    lines = []
    for pin, held in (("a0", {"s": 0, "a1": 0}), ("s", {"a0": 0, "a1": 1})):
        for width in widths:
            for kind, low, high in (("high", 0, vdd), ("low", vdd, 0)):
                prefix = f"{pin}_{kind}{width}"
                nodes = {name: f"{name}_{prefix}" for name in ("a0", "a1", "s", "x")}
                levels = dict(held)
                for name, level in levels.items():
                    if name != pin:
                        lines.append(f"v{name}_{prefix} {nodes[name]} 0 {level * vdd:g}")
                start = sizing.PULSE_START - PULSE_EDGE / 2
                end = start + width * 1e-12
                points = [(0, low), (start, low), (start + PULSE_EDGE, high), (end, high), (end + PULSE_EDGE, low)]
                lines.append(f"v{pin}_{prefix} {nodes[pin]} 0 {pwl(points)}")
                lines.append(instance("mux", prefix, nodes))
                lines.append(f"c{prefix} {nodes['x']} 0 {LOAD}")
    return "\n".join(lines)


def pulse_probes(widths=PULSE_WIDTHS):
    return [f"v(x_{pin}_{kind}{width})" for pin in ("a0", "s") for width in widths for kind in ("high", "low")]


def delays(vdd, data):
    """{(cell, case): (delay of the first input edge, delay of the second)}; X rises first except when S opposes it."""
    time, half = data["time"], vdd / 2
    found = {}
    for case, (_, moving) in CASES.items():
        output_rises = case != "oppose"
        for cell in CELLS:
            prefix = f"{cell}_{case}"
            source, output = data[f"v({moving}_{prefix})"], data[f"v(x_{prefix})"]
            pair = []
            for turn, at in enumerate(EDGE_TIMES):
                input_rises = turn == 0
                rises = output_rises == input_rises
                start = at - EDGE
                pair.append(sizing.must_cross(time, output, half, rises, start, f"x_{prefix}")
                            - sizing.must_cross(time, source, half, input_rises, start, f"{moving}_{prefix}"))
            found[(cell, case)] = tuple(pair)
    return found


def input_capacitance(vdd, data):
    """{(cell, pin): (rise, fall)} by charge over swing, from the edge to 2 ns after it."""
    time = data["time"]
    found = {}
    for case, pin in (("a0", "a0"), ("a1", "a1"), ("follow", "s")):
        for cell in CELLS:
            current = data[f"i(v{pin}_{cell}_{case})"]
            found[(cell, pin)] = tuple(sizing.charge(time, current, at - EDGE, at + 2e-9) / vdd for at in EDGE_TIMES)
    return found


def pulse_widths(vdd, data, widths=PULSE_WIDTHS):
    """{(pin, kind, width): output width between the 50% crossings, 0 where X never crosses}."""
    time, half = data["time"], vdd / 2
    found = {}
    for pin in ("a0", "s"):
        for width in widths:
            for kind in ("high", "low"):
                output = data[f"v(x_{pin}_{kind}{width})"]
                leading = sizing.crossings(time, output, half, kind == "high")
                trailing = sizing.crossings(time, output, half, kind != "high")
                if not leading and not trailing:
                    found[(pin, kind, width)] = 0.0
                    continue
                if len(leading) != 1 or len(trailing) != 1 or trailing[0] < leading[0]:
                    raise BenchError(f"x_{pin}_{kind}{width}: the output pulse does not come back once")
                found[(pin, kind, width)] = trailing[0] - leading[0]
    return found


def sweep_cdl(text, n_width, p_width):
    """The CDL with both transmission gates at other widths."""
    def resize(match):
        width = n_width if match[1] == "n" else p_width
        return f"{match[0].rsplit('w=', 1)[0]}w={width}"
    changed, count = re.subn(r"(?m)^Xpass[01]_([np]) .* w=[0-9.]+(?= l=)", resize, text)
    if count != 4:
        raise BenchError(f"{CDL}: found {count} pass devices, not 4")
    return changed


def deck(name, corner, cdl, stimuli, probes, stop):
    vdd, temp = sizing.CORNERS[corner]
    text = Template((BENCH / "mux.sp").read_text()).substitute(
        corner=corner, models=sizing.MODELS, cdl=cdl, kitcells=sizing.KITCELLS, vdd=vdd, temp=temp,
        out=f"{name}.data.tmp", probes=" ".join(probes), stimuli=stimuli, stop=f"{stop:g}",
    )
    return sizing.run_ngspice(f"{name}.sp", text, f"{name}.data", folder=BUILD)


def main(jobs=2):
    BUILD.mkdir(parents=True, exist_ok=True)
    sizing.write_atomic(BUILD / ".spiceinit", sizing.SPICEINIT)
    text = CDL.read_text()
    runs = {}

    def start(key, *arguments):
        runs[key] = arguments

    for corner, (vdd, _) in sizing.CORNERS.items():
        start(("edges", corner), f"edges_{corner}", corner, CDL, edge_stimuli(vdd), edge_probes(), STOP)
        start(("pulses", corner), f"pulses_{corner}", corner, CDL, pulse_stimuli(vdd), pulse_probes(), PULSE_STOP)
    vdd = sizing.CORNERS["tt"][0]
    for n_width in N_WIDTHS:
        for p_width in P_WIDTHS:
            variant = BUILD / f"pass_{n_width}_{p_width}.cdl"
            sizing.write_atomic(variant, sweep_cdl(text, n_width, p_width))
            start(("sweep", n_width, p_width), f"sweep_{n_width}_{p_width}", "tt", variant, edge_stimuli(vdd), edge_probes(), STOP)

    def one(key):
        arguments = runs[key]
        sizing.finish(deck(*arguments))
        return key, sizing.read_data(BUILD / f"{arguments[0]}.data", arguments[4])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        data = dict(pool.map(one, runs))

    print("transmission gate widths at tt, delays to X at 50% in ps, 50 ps edges, 10 fF")
    print("  n     p     A0 rise A0 fall S rise  S fall")
    for n_width in N_WIDTHS:
        for p_width in P_WIDTHS:
            found = delays(vdd, data[("sweep", n_width, p_width)])
            a0, follow = found[("mux", "a0")], found[("mux", "follow")]
            print(f"  {n_width:.2f}  {p_width:.2f}  {a0[0] * 1e12:7.1f} {a0[1] * 1e12:7.1f} {follow[0] * 1e12:7.1f} {follow[1] * 1e12:7.1f}")

    for corner, (vdd, temp) in sizing.CORNERS.items():
        print(f"\n{corner} {vdd} V {temp} C")
        found = delays(vdd, data[("edges", corner)])
        for case in CASES:
            for cell, label in CELLS.items():
                first, second = found[(cell, case)]
                print(f"  delay {label:12s} {case:6s} first edge {first * 1e12:6.1f} ps  second edge {second * 1e12:6.1f} ps")
        for (cell, pin), (rise, fall) in input_capacitance(vdd, data[("edges", corner)]).items():
            print(f"  input capacitance {CELLS[cell]:12s} {pin:2s} rise {rise * 1e15:.2f} fF  fall {fall * 1e15:.2f} fF")
        widths = pulse_widths(vdd, data[("pulses", corner)])
        for pin in ("a0", "s"):
            for kind in ("high", "low"):
                row = "  ".join(f"{width}:{widths[(pin, kind, width)] * 1e12:.0f}" for width in PULSE_WIDTHS)
                print(f"  {pin} {kind} pulse, input:output width (ps)  {row}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        sys.exit(f"error: {error}")
