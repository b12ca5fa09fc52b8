from dataclasses import replace

import pytest

from matchslice import ROOT, MatchsliceError, compact, retarget
from matchslice.place import fold, place
from matchslice.route import Router, draw
from matchslice.source import Device

from conftest import CASES, devices_from_columns

TEMPLATE = retarget.template()
PORTS = ["A", "X", "VDD", "VSS"]


def _device(name, row, x, drain, gate, source, w=0.42, l=0.15, model=None):
    model = model or ("sky130_fd_pr__nfet_01v8" if row == "n" else "sky130_fd_pr__pfet_01v8")
    bulk = "VSS" if row == "n" else "VDD"
    return Device(name, row, model, w, l, float(x),
                  {"sd1": drain, "gate": gate, "sd2": source, "bulk": bulk})


def _inverters(count, ports=("A", "X")):
    nets = [ports[0]] + [f"n{index}" for index in range(1, count)] + [ports[1]]
    devices = []
    for index in range(count):
        devices.append(_device(f"n{index}", "n", index, nets[index + 1], nets[index], "VSS"))
        devices.append(_device(f"p{index}", "p", index, nets[index + 1], nets[index], "VDD"))
    return devices


def test_inverter_pairs_put_both_outputs_in_one_column():
    placement = place("chain", _inverters(2), PORTS, TEMPLATE)
    for slot in placement.slots:
        if slot.kind == "C" and len(slot.nets) == 2:
            nets = set(slot.nets.values())
            assert nets == {"VSS", "VDD"} or len(nets) == 1


def test_wide_device_folds_into_equal_fingers(psbuf_devices):
    placement = place("ms_psbuf_2", psbuf_devices, PORTS, TEMPLATE)
    fingers = [s.finger("n") for s in placement.gates if s.finger("n") and s.finger("n").device == "pull_down"]
    width = next(d.w for d in psbuf_devices if d.name == "pull_down")
    assert TEMPLATE.n_band_width < width <= 2 * TEMPLATE.n_band_width
    assert len(fingers) == 2
    assert {f.w for f in fingers} == {round(width / 2, 3)}
    assert fingers[0].right == fingers[1].left
    assert {fingers[0].left, fingers[1].right} | {fingers[0].right} == {"X", "VSS"}


def test_fold_off_grid_fails():
    device = _device("odd", "n", 0, "X", "A", "VSS", w=1.305)
    with pytest.raises(MatchsliceError, match="odd"):
        fold(device, TEMPLATE.n_band_width)


def test_fold_at_band_width_keeps_one_finger():
    device = _device("wide", "n", 0, "X", "A", "VSS", w=TEMPLATE.n_band_width)
    assert fold(device, TEMPLATE.n_band_width) == (1, TEMPLATE.n_band_width)
    wider = replace(device, w=round(TEMPLATE.n_band_width + 0.01, 3))
    assert fold(wider, TEMPLATE.n_band_width)[0] == 2


def test_row_at_the_longest_row_passes_and_past_it_fails():
    devices = _inverters(12)
    loose = replace(TEMPLATE, longest_row=1000.0)
    width = draw(place("chain", devices, PORTS, loose), loose).width
    exact = replace(TEMPLATE, longest_row=width)
    draw(place("chain", devices, PORTS, exact), exact)
    short = replace(TEMPLATE, longest_row=round(width - 0.01, 3))
    with pytest.raises(MatchsliceError, match=r"chain: row is .* over the longest row"):
        draw(place("chain", devices, PORTS, short), short)


def test_two_devices_in_one_column_and_row_fail():
    devices = _inverters(1) + [_device("extra", "n", 0, "X", "A", "VSS")]
    with pytest.raises(MatchsliceError, match="share a gate column"):
        place("clash", devices, PORTS, TEMPLATE)


def test_router_fills_the_tracks_without_clash(psbuf_devices):
    placement = place("ms_psbuf_2", psbuf_devices, PORTS, TEMPLATE)
    router = Router(placement, TEMPLATE)
    tracks = router.assign()
    assert set(tracks) == {"A", "X", "intr", "intf", "outr", "outf", "res", "xbar", "weak"}
    for net, y in tracks.items():
        for other, other_y in tracks.items():
            if net < other and y == other_y:
                low, high = router.span(net)
                other_low, other_high = router.span(other)
                assert high < other_low or other_high < low


def test_router_refuses_when_tracks_run_out(psbuf_devices):
    placement = place("ms_psbuf_2", psbuf_devices, PORTS, TEMPLATE)
    narrow = replace(TEMPLATE, tracks=TEMPLATE.tracks[:3])
    with pytest.raises(MatchsliceError, match="no track assignment"):
        Router(placement, narrow).assign()


def test_port_without_device_fails():
    with pytest.raises(MatchsliceError, match="port B touches no device"):
        draw(place("chain", _inverters(1), ["A", "X", "B", "VDD", "VSS"], TEMPLATE), TEMPLATE)


def test_pins_sit_on_their_tracks(psbuf_devices):
    drawn = draw(place("ms_psbuf_2", psbuf_devices, PORTS, TEMPLATE), TEMPLATE)
    for net, (x1, y1, x2, y2) in drawn.pins.items():
        centre = (x1 + x2) / 2
        steps = (centre - TEMPLATE.first_column) / TEMPLATE.column_pitch
        assert abs(steps - round(steps)) < 1e-6
        assert y1 < drawn.tracks[net] < y2
        assert y2 - y1 >= TEMPLATE.pin_length - 1e-9


def test_track_search_stops_at_its_trial_limit(psbuf_devices, monkeypatch):
    from matchslice import route
    placement = place("ms_psbuf_2", psbuf_devices, PORTS, TEMPLATE)
    monkeypatch.setattr(route, "SEARCH_LIMIT", 3)
    with pytest.raises(MatchsliceError, match="gave up after 3 trials"):
        Router(placement, TEMPLATE).assign()


def _pad_pair():
    devices = [_device("n", "n", 1, "a", "A", "VSS"), _device("p", "p", 1, "b", "A", "VDD")]
    router = Router(place("pair", devices, ["A", "a", "b", "VDD", "VSS"], TEMPLATE), TEMPLATE)
    assert {(t.net, t.slot) for t in router.terminals if t.net in "ab"} == {("a", 0), ("b", 0)}
    return router


def test_met1_pads_of_two_nets_one_track_apart_are_refused():
    # li1 straps of a and b are exactly li.3 apart here, so only the met1 pad spacing refuses
    router = _pad_pair()
    first = TEMPLATE.tracks[3]
    assert router._fits("b", round(first + TEMPLATE.track_pitch, 3), {"a": first}) is False


def test_met1_pads_of_two_nets_two_tracks_apart_are_accepted():
    router = _pad_pair()
    first = TEMPLATE.tracks[3]
    assert router._fits("b", round(first + 2 * TEMPLATE.track_pitch, 3), {"a": first}) is True


def _selector():
    """An inverter on s and two transmission gates, a and b to y, whose gates swap s and sb."""
    return [
        _device("inv_n", "n", 0, "sb", "s", "VSS"), _device("inv_p", "p", 0, "sb", "s", "VDD"),
        _device("pass_a_n", "n", 1, "a", "s", "y"), _device("pass_a_p", "p", 1, "a", "sb", "y"),
        _device("pass_b_n", "n", 2, "y", "sb", "b"), _device("pass_b_p", "p", 2, "y", "s", "b"),
    ]


SELECTOR_PORTS = ["s", "a", "b", "y", "VDD", "VSS"]


def test_crossed_pair_on_track_routes_within_its_span():
    placement = place("selector", _selector(), SELECTOR_PORTS, TEMPLATE)
    router = Router(placement, TEMPLATE)
    (left, right, first, second), = router.crossed_pairs()
    assert {first["n"].net, first["p"].net} == {"s", "sb"}
    assert first["n"].net == second["p"].net
    router.assign()
    assert {slot for _, slot in router.jumpers} == {left, right}
    assert {net for net, _ in router.jumpers} == {"s", "sb"}

    drawn = draw(placement, TEMPLATE)
    assert len(drawn.jumpers) == 2
    for net, slot, (x1, y1, x2, y2) in drawn.jumpers:
        assert left <= slot <= right
        assert abs((x1 + x2) / 2 - TEMPLATE.x(placement.slots[slot].column)) < 1e-9


def test_crossed_pair_without_jumpers_finds_no_tracks():
    router = Router(place("selector", _selector(), SELECTOR_PORTS, TEMPLATE), TEMPLATE)
    assert router._search([0])[0] is None


@pytest.mark.parametrize("shift, inserted", [(0, [1, 1]), (1, [0, 0])])
def test_crossed_pair_columns_are_moved_onto_tracks(shift, inserted):
    # the first column half a track over moves the compacted pair off or onto the tracks
    first = round(TEMPLATE.first_column + shift * TEMPLATE.column_pitch, 3)
    template = replace(TEMPLATE, first_column=first)
    placement = place("selector", _selector(), SELECTOR_PORTS, template)
    router = Router(placement, template)
    tracks = router.assign()
    shapes = [router.shapes(slot.index, tracks) for slot in placement.slots]
    held = sorted({slot for _, slot in router.jumpers})
    free = compact.positions(placement.slots, shapes, template)
    steps = compact.positions(placement.slots, shapes, template, set(held))
    for slot in held:
        assert template.on_track_step(steps[slot])
    assert [steps[slot] - free[slot] for slot in held] == inserted
    assert steps[held[1]] - steps[held[0]] == 4

    drawn = draw(placement, template)
    assert {slot for _, slot, _ in drawn.jumpers} == set(held)
    assert all(router.on_track(slot) for slot in held)


def test_unroutable_cell_names_its_nets_and_columns():
    placement = place("selector", _selector(), SELECTOR_PORTS, TEMPLATE)
    narrow = replace(TEMPLATE, tracks=TEMPLATE.tracks[:2])
    with pytest.raises(MatchsliceError) as caught:
        Router(placement, narrow).assign()
    message = str(caught.value)
    assert "no track assignment fits the 2 met1 tracks" in message
    assert "sb (columns 0 to " in message and "s and sb crossed in columns" in message


def test_pin_stands_on_its_own_gate_pad():
    # the inverter's input drives one gate column, the only column it spans
    placement = place("inverter", _inverters(1), PORTS, TEMPLATE)
    router = Router(placement, TEMPLATE)
    pins, _ = router.place_columns(router.assign())
    gate = next(slot.index for slot in placement.gates)
    assert pins["A"] == gate
    assert router.on_track(gate)


def test_pins_take_neighbouring_tracks_when_no_rule_keeps_them_apart():
    # via1 pads 0.46 um apart leave met1.2 on the limit and met2 0.18 um apart
    devices = [_device("n", "n", 0, "X", "A", "VSS"), _device("p", "p", 0, "X", "A", "VDD")]
    placement = place("inverter", devices, PORTS, TEMPLATE)
    router = Router(placement, TEMPLATE)
    pins, _ = router.place_columns(router.assign())
    assert abs(router.x(pins["A"]) - router.x(pins["X"])) == pytest.approx(TEMPLATE.vertical_pitch)


def test_pin_is_kept_off_a_jumper_column():
    placement = place("selector", _selector(), ["s", "a", "b", "y", "VDD", "VSS"], TEMPLATE)
    router = Router(placement, TEMPLATE)
    pins, _ = router.place_columns(router.assign())
    assert not {slot for _, slot in router.jumpers} & set(pins.values())


def test_spine_over_its_gate_takes_that_column():
    # the select inverter's gate compacts to one grid step and moves a step on to track 3
    placement = place("selector", _selector(), SELECTOR_PORTS, TEMPLATE)
    gate = next(slot for slot in placement.gates if slot.finger("n").gate == "s" and slot.finger("p").gate == "s")
    router = Router(placement, TEMPLATE, {"s": 3})
    pins, _ = router.place_columns(router.assign())
    assert pins["s"] == gate.index
    assert gate.column == 2 and round(router.track_number(gate.index)) == 3
    assert "s" not in router.pin_nets


def test_spine_off_its_gate_is_refused_naming_the_gate_tracks():
    placement = place("selector", _selector(), SELECTOR_PORTS, TEMPLATE)
    router = Router(placement, TEMPLATE, {"s": 40})
    with pytest.raises(MatchsliceError, match=r"spine s on track 40 stands over no gate of s; its gates stand on tracks 3"):
        router.place_columns(router.assign())


def _chain_router():
    placement = place("chain", _inverters(3), PORTS, TEMPLATE)
    return Router(placement, TEMPLATE)


@pytest.mark.parametrize("end", ["low", "high"])
def test_jumper_in_a_nets_end_column_on_its_track_is_refused(end):
    router = _chain_router()
    low, high = router.span("n1")
    y = TEMPLATE.tracks[0]
    router.jumpers = {("other", low if end == "low" else high): y}
    assert router._fits("n1", y, {}) is False


@pytest.mark.parametrize("end", ["low", "high"])
def test_jumper_one_column_past_a_nets_end_is_accepted(end):
    router = _chain_router()
    low, high = router.span("n1")
    y = TEMPLATE.tracks[0]
    router.jumpers = {("other", low - 1 if end == "low" else high + 1): y}
    assert router._fits("n1", y, {}) is True


def test_drawn_pins_are_wide_enough_for_via2_and_hold_a_site(psbuf_devices):
    drawn = draw(place("ms_psbuf_2", psbuf_devices, PORTS, TEMPLATE), TEMPLATE)
    for net, (x1, y1, x2, y2) in drawn.pins.items():
        assert round(x2 - x1, 3) >= TEMPLATE.pin_width
        assert TEMPLATE.via2_sites(y1, y2), net


@pytest.mark.parametrize("y, span, sites", [
    (1.02, (0.68, 1.36), (1.02,)),
    (1.36, (0.835, 1.885), (1.02, 1.7)),
    (3.40, (2.875, 3.925), (3.06, 3.74)),
])
def test_pin_on_a_met3_track_is_centred_and_one_between_reaches_both(y, span, sites):
    assert TEMPLATE.pin_span(y) == span
    assert TEMPLATE.via2_sites(*span) == sites


def _pin_spans(pins, tracks):
    # columns a track apart, as the pins of these cases stand
    placement = place("inverter", _inverters(1), PORTS, TEMPLATE)
    for slot in placement.slots:
        slot.column = 2 * slot.index
    router = Router(placement, TEMPLATE)
    assert all(router.on_track(slot) for slot in pins.values())
    return router.pin_spans(pins, tracks)


@pytest.mark.parametrize("pins, stretched", [({"A": 1, "X": 2}, "X"), ({"A": 2, "X": 1}, "A")])
def test_neighbour_sharing_the_only_via2_site_stretches_up(pins, stretched):
    spans = _pin_spans(pins, {"A": 1.02, "X": 1.02})
    kept = ({"A", "X"} - {stretched}).pop()
    assert spans[kept] == (0.68, 1.36)
    assert spans[stretched] == (0.835, 1.885)


def test_neighbour_sharing_the_only_via2_site_above_the_middle_stretches_down():
    spans = _pin_spans({"A": 1, "X": 2}, {"A": 3.06, "X": 3.06})
    assert spans["X"] == (2.195, 3.245)
    assert TEMPLATE.via2_sites(*spans["X"]) == (2.38, 3.06)


@pytest.mark.parametrize("pins, tracks", [
    ({"A": 0, "X": 2}, {"A": 1.02, "X": 1.02}),
    ({"A": 1, "X": 2}, {"A": 1.02, "X": 1.70}),
    ({"A": 1, "X": 2}, {"A": 1.36, "X": 1.02}),
])
def test_pins_with_room_for_their_met3_pads_keep_their_length(pins, tracks):
    spans = _pin_spans(pins, tracks)
    for net, y in tracks.items():
        assert spans[net] == TEMPLATE.pin_span(y)


def _fan_out(stages):
    devices = []
    for index, (gate, drain) in enumerate(stages):
        devices.append(_device(f"n{index}", "n", index, drain, gate, "VSS"))
        devices.append(_device(f"p{index}", "p", index, drain, gate, "VDD"))
    return devices


# X's own columns 0, 3 and 9 about a middle of 4.5, and 1, 12 and 17 about a middle of 9
NEAREST_LEFT = [("A", "X"), ("X", "n1"), ("n1", "n2"), ("X", "n3")]
NEAREST_RIGHT = [("X", "n1"), ("A", "n2"), ("n1", "n3"), ("n2", "n4"), ("n3", "X"), ("n4", "n5"), ("X", "n5")]


@pytest.mark.parametrize("stages, span, nearest", [(NEAREST_LEFT, (0, 9), 3), (NEAREST_RIGHT, (1, 17), 12)])
def test_pin_choices_begin_with_the_own_column_nearest_the_middle(stages, span, nearest):
    router = Router(place("fan_out", _fan_out(stages), PORTS, TEMPLATE), TEMPLATE)
    tracks = router.assign()
    assert router.span("X") == span
    choices = router.pin_choices("X", tracks, set())
    assert choices[0] == nearest
    own = {terminal.slot for terminal in router.by_net["X"]}
    assert set(choices[:len(own)]) == own


def test_pin_stands_on_the_column_nearest_the_middle_of_its_net():
    router = Router(place("fan_out", _fan_out(NEAREST_LEFT), PORTS, TEMPLATE), TEMPLATE)
    pins, _ = router.place_columns(router.assign())
    assert pins["X"] == 3
    assert router.on_track(0) and router.on_track(3)


def test_crossed_pair_among_many_nets_goes_straight_to_jumpers(monkeypatch):
    """The mux's thirteen routed nets with its crossed pair: the search without a jumper
    would spend the whole trial limit before the jumper choices were tried."""
    devices = devices_from_columns(ROOT / "cells" / "ms_psmux2_1" / "ms_psmux2_1.cdl", "ms_psmux2_1",
                                   CASES / "retarget" / "ms_psmux2_1_columns.txt")
    placement = place("ms_psmux2_1", devices, ["A0", "A1", "S", "X", "VDD", "VSS"], TEMPLATE)
    router = Router(placement, TEMPLATE, {"S": 9})
    calls = []
    search = router._search
    monkeypatch.setattr(router, "_search", lambda trials: calls.append(dict(router.jumpers)) or search(trials))
    router.assign()
    assert calls and all(calls)
    assert {net for net, _ in router.jumpers} == {"S", "sbar"}
