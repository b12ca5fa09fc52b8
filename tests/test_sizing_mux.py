import importlib.util
import re
import subprocess
from string import Template

import pytest

from matchslice import ROOT

spec = importlib.util.spec_from_file_location("sizing_mux", ROOT / "benches" / "sizing" / "mux.py")
mux = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mux)
sizing = mux.sizing
VDD = 1.8
PS = 1e-12


def ramp_data(moving, output, at, delay, rises=True):
    """A straight input edge at at and an output edge delay later, sampled every picosecond."""
    time = [step * 1e-12 for step in range(7000)]

    def edge(centre, up):
        values = []
        for t in time:
            share = min(max((t - centre) / 50e-12 + 0.5, 0.0), 1.0)
            values.append(VDD * (share if up else 1 - share))
        return values

    return time, {moving: edge(at, True), output: edge(at + delay, rises)}


def delays_of(first_delay, second_delay, rises=True):
    """Waveforms of one case with both edges, the other cases copied from it."""
    data = {}
    for name, (_, moving) in mux.CASES.items():
        for cell in mux.CELLS:
            prefix = f"{cell}_{name}"
            time, rise = ramp_data("in", "out", mux.EDGE_TIMES[0], first_delay, rises)
            _, fall = ramp_data("in", "out", mux.EDGE_TIMES[1], second_delay, rises)
            cut = int(2.5e-9 / 1e-12)
            source = rise["in"][:cut] + [VDD - value for value in fall["in"][cut:]]
            output = rise["out"][:cut] + [VDD - value for value in fall["out"][cut:]]
            if name == "oppose":
                output = [VDD - value for value in output]
            data[f"v({moving}_{prefix})"] = source
            data[f"v(x_{prefix})"] = output
    data["time"] = time
    return data


def test_delays_of_a_follower():
    found = mux.delays(VDD, delays_of(150 * PS, 120 * PS))
    first, second = found[("mux", "a0")]
    assert first == pytest.approx(150 * PS, abs=0.5 * PS)
    assert second == pytest.approx(120 * PS, abs=0.5 * PS)


def test_an_output_that_moves_the_wrong_way_fails():
    data = delays_of(150 * PS, 120 * PS, rises=False)
    with pytest.raises(sizing.BenchError, match="never crosses"):
        mux.delays(VDD, data)


def test_sweep_cdl_resizes_four_pass_devices():
    text = mux.CDL.read_text()
    changed = mux.sweep_cdl(text, 0.64, 0.84)
    assert len(re.findall(r"(?m)^Xpass[01]_n .* w=0.64 l=0.15$", changed)) == 2
    assert len(re.findall(r"(?m)^Xpass[01]_p .* w=0.84 l=0.15$", changed)) == 2
    others = [line for line in changed.splitlines() if not line.startswith("Xpass")]
    assert others == [line for line in text.splitlines() if not line.startswith("Xpass")]


def test_sweep_cdl_without_the_pass_devices_fails():
    text = "\n".join(line for line in mux.CDL.read_text().splitlines() if not line.startswith("Xpass1_p"))
    with pytest.raises(sizing.BenchError, match="found 3 pass devices, not 4"):
        mux.sweep_cdl(text, 0.42, 0.42)


def pulse_data(kind, start, width):
    time = [step * 1e-12 for step in range(4000)]
    high = kind == "high"
    values = []
    for t in time:
        inside = start <= t <= start + width
        values.append(VDD if inside == high else 0.0)
    return time, values


def pulses():
    """Every probe of the 200 ps pulses with a clean 250 ps output pulse."""
    data = {}
    for name in mux.pulse_probes([200]):
        time, data[name] = pulse_data("high" if "high" in name else "low", 2.0e-9, 250e-12)
    data["time"] = time
    return data


def test_pulse_widths_reads_each_pulse_and_a_lost_one():
    data = pulses()
    data["v(x_s_low200)"] = [VDD] * len(data["time"])
    found = mux.pulse_widths(VDD, data, [200])
    assert found[("a0", "high", 200)] == pytest.approx(250 * PS, abs=1.5 * PS)
    assert found[("s", "low", 200)] == 0.0


def test_a_pulse_that_does_not_come_back_fails():
    data = pulses()
    data["v(x_a0_high200)"] = [0.0 if t < 2e-9 else VDD for t in data["time"]]
    with pytest.raises(sizing.BenchError, match="x_a0_high200: the output pulse does not come back once"):
        mux.pulse_widths(VDD, data, [200])


# ngspice's own measures on the same transient as the bench's crossings
MEASURES = {
    ("mux", "a0"): ("v(a0_mux_a0) val=0.9 rise=1", "v(x_mux_a0) val=0.9 rise=1",
                    "v(a0_mux_a0) val=0.9 fall=1", "v(x_mux_a0) val=0.9 fall=1"),
    ("mux", "oppose"): ("v(s_mux_oppose) val=0.9 rise=1", "v(x_mux_oppose) val=0.9 fall=1",
                        "v(s_mux_oppose) val=0.9 fall=1", "v(x_mux_oppose) val=0.9 rise=1"),
    ("kit", "follow"): ("v(s_kit_follow) val=0.9 rise=1", "v(x_kit_follow) val=0.9 rise=1",
                        "v(s_kit_follow) val=0.9 fall=1", "v(x_kit_follow) val=0.9 fall=1"),
}


@pytest.mark.ngspice
def test_delays_against_ngspice_measures(tmp_path):
    (tmp_path / ".spiceinit").write_text(sizing.SPICEINIT)
    text = Template((mux.BENCH / "mux.sp").read_text()).substitute(
        corner="tt", models=sizing.MODELS, cdl=mux.CDL, kitcells=sizing.KITCELLS, vdd=VDD, temp=25,
        out="edges.data", probes=" ".join(mux.edge_probes()), stimuli=mux.edge_stimuli(VDD), stop=f"{mux.STOP:g}",
    )
    measures = []
    for (cell, case), (trigger, target, back_trigger, back_target) in MEASURES.items():
        measures.append(f"meas tran {cell}_{case}_first trig {trigger} targ {target}")
        measures.append(f"meas tran {cell}_{case}_second trig {back_trigger} targ {back_target}")
    text = text.replace("wrdata ", "\n".join(measures) + "\nwrdata ", 1)
    (tmp_path / "edges.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    measured = {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}
    found = mux.delays(VDD, sizing.read_data(tmp_path / "edges.data", mux.edge_probes()))
    for (cell, case) in MEASURES:
        first, second = found[(cell, case)]
        assert first == pytest.approx(measured[f"{cell}_{case}_first"], abs=1 * PS)
        assert second == pytest.approx(measured[f"{cell}_{case}_second"], abs=1 * PS)
        assert first > 50 * PS and second > 50 * PS
