import argparse
import json
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from matchslice import BUILD, MatchsliceError
from matchslice.characterize import config, edges, glitch, ngspice
from matchslice.characterize.dut import read_dut

SLICE, KIT = "ms_psbuf_2_s4", "sky130_fd_sc_hd__buf_2"
WIDTHS = np.geomspace(0.2e-9, 3e-9, 18)
OUTPUT = ROOT / "doc" / "glitch_widths.png"
WORK = BUILD / "plots" / "glitch_widths"


def glitch_points(path, settings):
    """{True: high pulse point, False: low pulse point} and the reset-path delay, from the characteriser's result."""
    try:
        result = json.loads(Path(path).read_text())
        points, resets = {}, []
        for high, kind in ((True, "high"), (False, "low")):
            entry = result["glitch"][kind]
            slew_index, load_index = entry["slew_index"], entry["load_index"]
            points[high] = edges.Point(slew_index, load_index, settings.slews[slew_index], settings.loads[load_index])
            resets.append(float(entry["reset"]))
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read the characteriser's result ({error.strerror}); run make first") from None
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise MatchsliceError(f"{path}: no usable glitch.high and glitch.low ({error!r})") from None
    return points, max(resets)


def trains(points, reset):
    """The same pulses for both cells; the slice's reset-path delay only spaces them out."""
    return {high: glitch.Train(point, high, tuple(WIDTHS), reset) for high, point in points.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/plots/glitch_widths.py")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default: 2)")
    args = parser.parse_args(argv)

    # inputs
    corner = next(corner for corner in config.read_corners() if corner.name == "tt")
    settings = config.read_settings()
    points, reset = glitch_points(BUILD / "char" / "tt" / f"{SLICE}.json", settings)
    pulses = trains(points, reset)
    arc = edges.Arc("A", "X")
    slice_dut = read_dut(BUILD / "extracted" / f"{SLICE}.spice", SLICE)
    kit_dut = read_dut(BUILD / "extracted" / f"{KIT}.spice", KIT)

    # one slice run with both trains, and a buf_2 run for each
    row = [pulses[True], pulses[False]]
    runs = [(SLICE, row, glitch.deck(slice_dut, corner, arc, row, f"glitch widths {SLICE}", WORK / SLICE))]
    for high in (True, False):
        kind = "high" if high else "low"
        runs.append((KIT, [pulses[high]], glitch.deck(kit_dut, corner, arc, [pulses[high]], f"glitch widths {KIT} {kind}", WORK / f"{KIT}_{kind}")))
    ngspice.run([deck for _, _, deck in runs], args.jobs)

    # output widths
    found = {}
    for cell, row, deck in runs:
        widths = glitch.output_widths(Path(deck.folder) / "pulses.txt", row, arc, corner.vdd, f"deck {deck.name}")
        for bit, train in enumerate(row):
            if train:
                found[(cell, train.high)] = [0.0 if width is None else width for width in widths[bit]]

    # plot
    figure = Figure(figsize=(6.4, 4.4), dpi=110)
    axes = figure.subplots()
    styles = {(SLICE, True): ("tab:blue", "-o"), (SLICE, False): ("tab:blue", "--s"),
              (KIT, True): ("tab:orange", "-o"), (KIT, False): ("tab:orange", "--s")}
    for (cell, high), outputs in found.items():
        point = points[high]
        color, style = styles[(cell, high)]
        label = (f"{cell}, {'high' if high else 'low'} pulse, "
                 f"{point.slew * 1e12:.0f} ps slew, {point.load * 1e15:.0f} fF")
        axes.plot(WIDTHS * 1e9, np.array(outputs) * 1e9, style, color=color, markersize=3.5, linewidth=1.2, label=label)
    axes.plot([0, WIDTHS[-1] * 1e9], [0, WIDTHS[-1] * 1e9], ":", color="grey", linewidth=1, label="output width = input width")
    axes.set_xlabel("input pulse width at half supply, ns")
    axes.set_ylabel("output pulse width at half supply, ns (0 where lost)")
    axes.set_xlim(0, WIDTHS[-1] * 1e9 * 1.02)
    axes.set_ylim(0, WIDTHS[-1] * 1e9 * 1.02)
    axes.set_title(f"Pulse trains at tt, {corner.vdd:g} V, {corner.temp:g} C, extracted netlists", fontsize=9)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(OUTPUT)

    # widths table
    print("input_ns " + " ".join(f"{cell}_{'high' if high else 'low'}_ns" for cell, high in found))
    for index, width in enumerate(WIDTHS):
        print(f"{width * 1e9:.4f} " + " ".join(f"{outputs[index] * 1e9:.4f}" for outputs in found.values()))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MatchsliceError as error:
        sys.exit(f"glitch_widths: error: {error}")
