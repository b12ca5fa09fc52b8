import math
import re
from string import Template

import pytest

from conftest import load_sizing_bench

# a missing ngspice fails these tests rather than skipping them
pytestmark = pytest.mark.ngspice

WIDTHS = [200]
BIASES = [round(0.1 * step, 1) for step in range(19)]
PS = 1e-12


run = load_sizing_bench()
VDD, TEMP = run.CORNERS["tt"]

# ngspice's own measures on the same transient, each (name, trigger, target)
MEASURES = {
    "delay_rise": ("v(a_delay) val=0.9 rise=1", "v(x_delay) val=0.9 rise=1"),
    "delay_fall": ("v(a_delay) val=0.9 fall=1", "v(x_delay) val=0.9 fall=1"),
    "buffer_rise": ("v(a_buffer) val=0.9 rise=1", "v(x_buffer) val=0.9 rise=1"),
    "buffer_fall": ("v(a_buffer) val=0.9 fall=1", "v(x_buffer) val=0.9 fall=1"),
    "res_rise": ("v(xdelay.outr) val=0.9 fall=1", "v(xdelay.outf) val=0.9 fall=1"),
    "res_fall": ("v(xdelay.outf) val=0.9 rise=1", "v(xdelay.outr) val=0.9 rise=1"),
    "intr_restored": ("v(xdelay.intr) val=0.9 rise=1", "v(xdelay.outf) val=0.9 fall=1"),
    "intf_restored": ("v(xdelay.intf) val=0.9 fall=1", "v(xdelay.outr) val=0.9 rise=1"),
    "x_rise_res_rise": ("v(x_delay) val=0.9 rise=1", "v(xdelay.res) val=0.9 rise=1"),
    "x_rise_outr_fall": ("v(x_delay) val=0.9 rise=1", "v(xdelay.outr) val=0.9 fall=1"),
    "x_rise_outf_fall": ("v(x_delay) val=0.9 rise=1", "v(xdelay.outf) val=0.9 fall=1"),
    "x_fall_res_fall": ("v(x_delay) val=0.9 fall=1", "v(xdelay.res) val=0.9 fall=1"),
    "x_fall_outf_rise": ("v(x_delay) val=0.9 fall=1", "v(xdelay.outf) val=0.9 rise=1"),
    "x_fall_outr_rise": ("v(x_delay) val=0.9 fall=1", "v(xdelay.outr) val=0.9 rise=1"),
    "high200": ("v(x_high200) val=0.9 rise=1", "v(x_high200) val=0.9 fall=1"),
    "low200": ("v(x_low200) val=0.9 fall=1", "v(x_low200) val=0.9 rise=1"),
}

IDSAT_NAMES = ["pull_up", "weak_up", "pull_down", "weak_down", "rise_stack", "rise_keeper",
               "fall_stack", "fall_keeper", "scale"]


def insert_before(text, marker, lines):
    assert text.count(marker) == 1, f"{marker!r} not found once in the deck"
    return text.replace(marker, "\n".join(lines) + "\n" + marker)


def edges_deck():
    text = Template((run.BENCH / "edges.sp").read_text()).substitute(
        corner="tt", models=run.MODELS, cdl=run.CDL, kitcells=run.KITCELLS, vdd=VDD, temp=TEMP,
        out="edges_tt.data.tmp", probes=" ".join(run.edge_probes(WIDTHS)), pulses=run.pulse_sources(VDD, WIDTHS),
    )
    measures = [f"meas tran {name} trig {trigger} targ {target}" for name, (trigger, target) in MEASURES.items()]
    return insert_before(text, "wrdata ", measures)


def idsat_deck():
    probes = " ".join(f"i(v{name})" for name in IDSAT_NAMES)
    sweep = ["set wr_singlescale", "set wr_vecnames", "dc vdd 0 1.8 0.1", f"wrdata idsat_dc.data.tmp {probes}"]
    return insert_before(run.idsat_deck(run.read_cdl()), ".endc", sweep)


def capacitance_deck():
    return f"""* small-signal input capacitance of A across the swing, tt
.lib {run.MODELS} tt
.include {run.CDL}
.option scale=1e-6
.temp {TEMP}

vdd vdd 0 {VDD}
va a 0 dc 0 ac 1
xbuffer a x vdd 0 ms_psbuf_2
cbuffer x 0 10f

.control
set num_threads=1
foreach bias {" ".join(str(bias) for bias in BIASES)}
alter va dc=$bias
ac lin 1 1meg 1meg
let capacitance = -imag(i(va)) / (2 * pi * 1e6)
echo bias $bias
print capacitance
end
.endc
.end
"""


class Runs:
    def __init__(self, folder):
        run.write_atomic(folder / ".spiceinit", run.SPICEINIT)
        self.jobs = {
            "edges": run.run_ngspice("edges_tt.sp", edges_deck(), "edges_tt.data", folder),
            "idsat": run.run_ngspice("idsat.sp", idsat_deck(), "idsat_dc.data", folder),
            "capacitance": run.run_ngspice("capacitance.sp", capacitance_deck(), None, folder),
        }
        self.outputs = {}

    def output(self, name):
        if name not in self.outputs:
            self.outputs[name] = run.finish(self.jobs[name])
        return self.outputs[name]

    def data(self, name, probes):
        self.output(name)
        return run.read_data(self.jobs[name][1].parent / self.jobs[name][3], probes)

    def stop(self):
        for process, *_ in self.jobs.values():
            if process.poll() is None:
                process.kill()
                process.communicate()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # start all three decks at once, since loading the models takes most of each run
    started = Runs(tmp_path_factory.mktemp("sizing"))
    yield started
    started.stop()


def measured(output, names):
    found = {}
    for line in output.splitlines():
        match = re.match(r"(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no value for {', '.join(missing)}"
    return found


def close(value, reference, tolerance):
    return abs(value - reference) <= tolerance and (value > 0) == (reference > 0)


def test_delays_and_margins_match_ngspice_measures(runs):
    edges = runs.data("edges", run.edge_probes(WIDTHS))
    meas = measured(runs.output("edges"), MEASURES)

    bench = {}
    bench["delay_rise"], bench["delay_fall"] = run.delays(VDD, edges)["ms_psbuf_2"]
    bench["buffer_rise"], bench["buffer_fall"] = run.delays(VDD, edges)["buf_2"]
    margins = run.ordering(edges["time"], edges, "xdelay", VDD)
    assert all(len(values) == 1 for values in margins.values()), margins
    for key, values in margins.items():
        bench[key.replace(" ", "_")] = values[0]
    for key, value in run.reset_delays(VDD, edges).items():
        bench[re.sub(r"\W+", "_", key.lower()).replace("_to_", "_")] = value
    for (kind, width), value in run.glitch_widths(VDD, edges, WIDTHS).items():
        bench[f"{kind}{width}"] = value

    assert sorted(bench) == sorted(MEASURES)
    far = {name: (bench[name] / PS, meas[name] / PS) for name in MEASURES if not close(bench[name], meas[name], 1 * PS)}
    assert not far, f"bench and .meas differ by more than 1 ps or in sign (ps): {far}"

    # every one of these is positive by design, so a swapped edge turns one negative
    assert min(meas.values()) > 0, meas


def test_input_capacitance_matches_small_signal(runs):
    edges = runs.data("edges", run.edge_probes(WIDTHS))
    rise, fall, mean = run.input_capacitance(VDD, edges)["ms_psbuf_2"]

    output = runs.output("capacitance")
    values = [float(value) for value in re.findall(r"^capacitance\s*=\s*(\S+)", output, re.M)]
    assert len(values) == len(BIASES), f"ngspice printed {len(values)} capacitances for {len(BIASES)} biases"

    # charge over the swing from the small-signal capacitance, trapezoidal in the bias
    charge = sum(0.5 * (c0 + c1) * (v1 - v0) for v0, v1, c0, c1 in zip(BIASES, BIASES[1:], values, values[1:]))
    small_signal = charge / VDD
    assert abs(mean / small_signal - 1) < 0.15, (mean, small_signal)
    assert abs(rise / small_signal - 1) < 0.15 and abs(fall / small_signal - 1) < 0.15, (rise, fall, small_signal)


def test_idsat_matches_dc_sweep(runs):
    currents = run.read_idsat(runs.output("idsat"))
    sweep = runs.data("idsat", [f"i(v{name})" for name in IDSAT_NAMES])
    last = max(range(len(sweep["time"])), key=lambda index: sweep["time"][index])
    assert math.isclose(sweep["time"][last], VDD, abs_tol=1e-6)
    for name in IDSAT_NAMES:
        swept = abs(sweep[f"i(v{name})"][last])
        assert math.isclose(currents[name], swept, rel_tol=0.01), (name, currents[name], swept)
    ratio = currents["weak_up"] / currents["pull_up"]
    swept_ratio = sweep["i(vweak_up)"][last] / sweep["i(vpull_up)"][last]
    assert math.isclose(ratio, swept_ratio, rel_tol=0.01)
