import pytest

from matchslice import compact, retarget, route, spec
from matchslice.compact import Shape, clear
from matchslice.place import Finger, Slot, place
from matchslice.route import Router
from matchslice.source import Device

TEMPLATE = retarget.template()
SLICE = spec.load()
GRID = TEMPLATE.column_pitch


def _finger(row, w=0.42, l=0.15, hvt=False, gate="a"):
    model = "sky130_fd_pr__pfet_01v8_hvt" if hvt else "sky130_fd_pr__pfet_01v8"
    return Finger("d", model if row == "p" else "sky130_fd_pr__nfet_01v8", row, w, l, gate, "x", "y")


def _row(*gates):
    """Contact and gate columns in turn, the gates holding the fingers given."""
    slots = [Slot(0, "C", contacts={"n": True, "p": True}, nets={"n": "x", "p": "x"})]
    for fingers in gates:
        slots.append(Slot(len(slots), "G", fingers=fingers))
        slots.append(Slot(len(slots), "C", contacts={"n": True, "p": True}, nets={"n": "x", "p": "x"}))
    return slots


def _distance(slots, left, right):
    return round(compact.device_distance(slots, left, right, TEMPLATE), 3)


@pytest.mark.parametrize("length, steps", [(0.15, 1), (0.18, 1), (0.19, 2)])
def test_gate_to_contact_takes_a_second_step_just_past_licon_11(length, steps):
    slots = _row({"n": _finger("n", l=length)})
    assert compact.grid_steps(compact.device_distance(slots, 0, 1, TEMPLATE), GRID) == steps
    assert compact.grid_steps(compact.device_distance(slots, 1, 2, TEMPLATE), GRID) == steps


@pytest.mark.parametrize("widths, near", [((0.42, 1.05), (1, 2)), ((1.05, 0.42), (2, 3))])
def test_narrow_finger_keeps_its_distance_from_wider_diffusion_in_both_orders(widths, near):
    slots = _row({"n": _finger("n", w=widths[0])}, {"n": _finger("n", w=widths[1])})
    distances = {(left, left + 1): _distance(slots, left, left + 1) for left in range(4)}
    for pair, distance in distances.items():
        assert distance == (SLICE.width_step_spacing_um if pair == near else SLICE.gate_contact_spacing_um)


def test_equal_fingers_stand_at_the_contact_spacing():
    slots = _row({"n": _finger("n")}, {"n": _finger("n")})
    assert [_distance(slots, left, left + 1) for left in range(4)] == [SLICE.gate_contact_spacing_um] * 4


@pytest.mark.parametrize("first, second, pitch", [
    (True, False, SLICE.hvt_svt_gate_pitch_um),
    (False, True, SLICE.hvt_svt_gate_pitch_um),
    (True, True, SLICE.uncontacted_gate_pitch_um),
    (False, False, SLICE.uncontacted_gate_pitch_um),
])
def test_hvt_gate_keeps_its_pitch_from_an_svt_gate_in_both_orders(first, second, pitch):
    slots = _row({"p": _finger("p", hvt=first)}, {"p": _finger("p", hvt=second)})
    assert _distance(slots, 1, 3) == pitch


def test_break_keeps_its_pitch():
    slots = _row({"n": _finger("n")})
    slots.append(Slot(len(slots), "G"))
    slots.append(Slot(len(slots), "C", contacts={"n": True}, nets={"n": "z"}))
    assert _distance(slots, 2, 4) == SLICE.diffusion_break_pitch_um
    assert _distance(slots, 2, 3) == GRID


@pytest.mark.parametrize("offset, kept", [(0.17 + 0.17, True), (0.165 + 0.17, False)])
def test_li_shapes_clear_at_the_li_spacing_and_not_past_it(offset, kept):
    strap = Shape("locali", "a", -0.085, 0, 0.085, 1)
    assert clear(strap, Shape("locali", "b", -0.085, 0, 0.085, 1), offset) is kept
    assert clear(Shape("locali", "b", -0.085, 0, 0.085, 1), strap, offset) is kept


def test_corners_count_as_near_as_edges():
    first = Shape("locali", "a", 0, 0, 0.2, 0.2)
    second = Shape("locali", "b", 0, 0, 0.2, 0.2)
    assert clear(first, second, 0.3) is False
    assert clear(first, Shape("locali", "b", 0, 0.37, 0.2, 0.5), 0.3) is True


def test_only_met1_of_one_net_may_overlap():
    pad = Shape("metal1", "a", -0.145, 0.9, 0.145, 1.1)
    assert clear(pad, Shape("metal1", "a", -0.145, 0.9, 0.145, 1.1), GRID) is True
    assert clear(pad, Shape("metal1", "b", -0.145, 0.9, 0.145, 1.1), GRID) is False
    strap = Shape("locali", "a", -0.085, 0.9, 0.085, 1.1)
    assert clear(strap, Shape("locali", "a", -0.085, 0.9, 0.085, 1.1), 0.1) is False
    assert clear(pad, Shape("mcon", "a", -0.085, 0.9, 0.085, 1.1), 0) is True


def _device(name, row, x, drain, gate, source):
    model = "sky130_fd_pr__nfet_01v8" if row == "n" else "sky130_fd_pr__pfet_01v8"
    bulk = "VSS" if row == "n" else "VDD"
    return Device(name, row, model, 0.42, 0.15, float(x), {"sd1": drain, "gate": gate, "sd2": source, "bulk": bulk})


def _compacted(devices, ports, bare=()):
    placement = place("case", devices, ports, TEMPLATE)
    router = Router(placement, TEMPLATE)
    tracks = router.assign()
    shapes = [[] if slot.index in bare else router.shapes(slot.index, tracks) for slot in placement.slots]
    steps = compact.positions(placement.slots, shapes, TEMPLATE)
    return placement, [round(step * GRID, 3) for step in steps]


def test_inverter_stands_close_to_its_supplies_and_clear_of_its_output_strap():
    devices = [_device("n", "n", 0, "X", "A", "VSS"), _device("p", "p", 0, "X", "A", "VDD")]
    placement, xs = _compacted(devices, ["A", "X", "VDD", "VSS"])
    supply, gate, output = (slot.index for slot in placement.slots)
    if placement.slots[0].nets["n"] == "X":
        supply, output = output, supply
    assert round(abs(xs[gate] - xs[supply]), 3) == SLICE.gate_contact_spacing_um
    assert round(abs(xs[output] - xs[gate]), 3) == SLICE.strap_beside_pad_spacing_um


SPLIT = [
    _device("n0", "n", 0, "o", "a", "VSS"), _device("p0", "p", 0, "o", "b", "VDD"),
    _device("n1", "n", 1, "VSS", "c", "q"), _device("p1", "p", 1, "VDD", "d", "q"),
]
SPLIT_PORTS = ["a", "b", "c", "d", "o", "q", "VDD", "VSS"]


def test_split_gates_keep_their_pads_at_their_pitch():
    # with the supply contact between them drawn bare, only the gate pads set the pitch
    placement, xs = _compacted(SPLIT, SPLIT_PORTS, bare={2})
    first, second = (slot.index for slot in placement.gates)
    assert placement.slots[first + 1].nets == {"n": "VSS", "p": "VDD"}
    assert round(xs[second] - xs[first], 3) == SLICE.split_gate_pitch_um


def test_split_gates_beside_a_supply_contact_stand_clear_of_its_straps():
    # one net of each split gate leaves the window, as two pads of one column take tracks two apart
    placement, xs = _compacted(SPLIT, SPLIT_PORTS)
    first, second = (slot.index for slot in placement.gates)
    assert round(xs[second] - xs[first], 3) == 2 * SLICE.strap_beside_pad_spacing_um


def test_column_held_on_a_track_moves_one_step():
    slots = _row({"n": _finger("n")})
    shapes = [[] for _ in slots]
    free = compact.positions(slots, shapes, TEMPLATE)
    assert not TEMPLATE.on_track_step(free[1])
    held = compact.positions(slots, shapes, TEMPLATE, {1})
    assert held[1] == free[1] + 1 and TEMPLATE.on_track_step(held[1])
    assert held[2] == free[2] + 1


@pytest.mark.parametrize("costs, chosen", [((1, 0), 1), ((0, 1), 0)])
def test_track_search_keeps_the_least_widening_in_both_orders(monkeypatch, costs, chosen):
    devices = [_device("n", "n", 0, "X", "A", "VSS"), _device("p", "p", 0, "X", "A", "VDD")]
    router = Router(place("case", devices, ["A", "X", "VDD", "VSS"], TEMPLATE), TEMPLATE)
    monkeypatch.setattr(router, "_crowding", lambda net, y: 0)
    preferred = sorted(TEMPLATE.tracks, key=lambda y: abs(y - 2.04))[:2]
    monkeypatch.setattr(route._Widening, "added", lambda self, net, tracks: (
        costs[preferred.index(tracks[net])] if tracks[net] in preferred else 5))
    tracks, cost = router._search([0])
    assert cost == 0
    widened = [net for net in tracks if tracks[net] in preferred]
    assert widened and all(tracks[net] == preferred[chosen] for net in widened)
