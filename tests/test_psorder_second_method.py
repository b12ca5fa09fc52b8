import re

import numpy as np
import pytest

from matchslice import ROOT

# reads what signoff run left, so it runs after make and signoff run
pytestmark = pytest.mark.built

RUNS = ROOT / "build" / "signoff" / "central" / "spec" / "psorder"
BITS = 4
TOLERANCE_PS = 1.0


def read_raw(path):
    """{vector name: values} of a real ngspice raw file, binary or ascii."""
    data = path.read_bytes()
    names, points, count, body, binary = [], None, None, None, None
    position = 0
    while position < len(data):
        end = data.index(b"\n", position)
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        key, _, value = line.partition(":")
        if key == "Flags":
            assert value.split() == ["real"], f"{path}: flags {value.strip()}, expected real"
        elif key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
        elif key == "Variables":
            for _ in range(count):
                end = data.index(b"\n", position)
                names.append(data[position:end].decode().split()[1].lower())
                position = end + 1
        elif key in ("Binary", "Values"):
            body, binary = data[position:], key == "Binary"
            break
    assert count and points and len(names) == count and body is not None, f"{path}: header is incomplete"
    if binary:
        assert len(body) >= points * count * 8, f"{path}: {len(body)} bytes of data for {points} points"
        values = np.frombuffer(body[:points * count * 8], dtype="<f8").reshape(points, count)
    else:
        words = body.decode().split()
        assert len(words) >= points * (count + 1), f"{path}: too few values for {points} points"
        values = np.array(words[:points * (count + 1)], float).reshape(points, count + 1)[:, 1:]
    return {name: values[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, rising):
    sign = 1 if rising else -1
    over = sign * (values - level)
    found = []
    for index in range(1, len(time)):
        if over[index - 1] < 0 <= over[index]:
            share = over[index - 1] / (over[index - 1] - over[index])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def each_way(time, values, level, what):
    """(rising, falling) crossing of a net that moves once each way in the run, in whichever order it moves."""
    rising, falling = crossings(time, values, level, True), crossings(time, values, level, False)
    assert len(rising) == 1 and len(falling) == 1, f"{what} crosses {level} V {len(rising)} times up and {len(falling)} down"
    return rising[0], falling[0]


def figures(log):
    text = log.read_text()
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def supply(header):
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([\d.]+)", header.read_text())
    assert found, f"{header}: no .param vdd"
    return float(found[1])


def recompute(raw, half, what):
    """{bit: (res rise margin, res fall margin)} in ps from the raw waveform alone."""
    waves = read_raw(raw)
    time = waves["time"]
    found = {}
    for bit in range(BITS):
        nets = {net: waves[f"v(xdut.xbit_{bit}_{net})"] for net in ("res", "outr", "outf")}
        res_rise, res_fall = each_way(time, nets["res"], half, f"{what} bit {bit} res")
        outr_rise, outr_fall = each_way(time, nets["outr"], half, f"{what} bit {bit} outr")
        outf_rise, outf_fall = each_way(time, nets["outf"], half, f"{what} bit {bit} outf")
        assert res_rise < min(outr_fall, outf_fall) and res_fall < min(outr_rise, outf_rise), \
            f"{what} bit {bit}: an enable moves before res"
        found[bit] = ((outf_fall - outr_fall) / 1e-12, (outr_rise - outf_rise) / 1e-12)
    return found


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("prefix, cases", [("psbuf", ("",)), ("psmux2", ("a0", "a1", "s_a1high", "s_a0high"))])
def test_margins_match_the_raw_waveform(corner, prefix, cases):
    points = sorted(RUNS.glob(f"{corner}*"))
    assert points, f"no psorder run folder for {corner} under {RUNS}; run make and signoff run signoff/central.toml first"
    for point in points:
        printed = figures(point / "command.log")
        half = supply(point / "header.spice") / 2
        least = {"rise": [], "fall": []}
        for case in cases:
            raw = point / prefix / case / "psorder.raw" if case else point / prefix / "psorder.raw"
            assert raw.is_file(), f"{raw} is missing; the psorder bench lists the slice of {prefix} among its cells"
            name = "_".join(part for part in (prefix, case) if part)
            expected = {}
            for bit, pair in recompute(raw, half, f"{point.name} {name}").items():
                for turn, edge in enumerate(("rise", "fall")):
                    expected[f"{name}_bit{bit}_res_{edge}_margin_ps"] = pair[turn]
                    least[edge].append(pair[turn])
            for name, margin in expected.items():
                assert name in printed, f"{point / 'command.log'}: no figure {name}"
                assert np.sign(printed[name]) == np.sign(margin), f"{point.name} {name}: printed {printed[name]}, raw gives {margin:.2f}"
                assert abs(printed[name] - margin) <= TOLERANCE_PS, f"{point.name} {name}: printed {printed[name]}, raw gives {margin:.2f}"
        for edge, margins in least.items():
            name = f"{prefix}_res_{edge}_margin_ps"
            assert name in printed, f"{point / 'command.log'}: no figure {name}"
            assert abs(printed[name] - min(margins)) <= TOLERANCE_PS, f"{point.name} {name}: printed {printed[name]}, raw gives {min(margins):.2f}"
