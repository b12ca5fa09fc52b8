import math
from dataclasses import dataclass, field

from . import MatchsliceError, pins
from .magic import GRID

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Template:
    """The placer's and router's view of specs/slice.toml, made by spec.template."""

    column_pitch: float
    first_column: float
    vertical_pitch: float
    first_track: float
    track_pitch: float
    bit_pitch: float
    rail_width: float
    tracks: tuple
    n_band: tuple
    p_band: tuple
    nwell_edge: float
    window: tuple
    longest_row: float
    pin_length: float
    pin_width: float
    met3_first_track: float
    met3_pitch: float
    tap_width: float
    strap_width: float
    spine_margin: float
    jumper_tracks: tuple
    jumper_overhang: float
    gate_contact: float
    width_step: float
    uncontacted_pitch: float
    break_pitch: float
    hvt_pitch: float

    @property
    def n_band_width(self):
        return round(self.n_band[1] - self.n_band[0], 3)

    @property
    def p_band_width(self):
        return round(self.p_band[1] - self.p_band[0], 3)

    def x(self, column):
        return round(self.first_column + column * self.column_pitch, 3)

    def pin_span(self, y, reach=(0, 0)):
        return pins.pin_span(y, self.met3_first_track, self.met3_pitch, self.pin_length, reach)

    def pin_spans(self, y):
        return pins.spans(y, self.met3_first_track, self.met3_pitch, self.pin_length, self.bit_pitch, self.spine_margin)

    def via2_sites(self, low, high):
        return pins.via2_sites(low, high, self.met3_first_track, self.met3_pitch)

    def track_number(self, x):
        """The slice's vertical track at leaf x, counted from the slice's left edge."""
        return (x + self.tap_width - self.first_track) / self.vertical_pitch

    def on_track_step(self, step):
        number = self.track_number(self.x(step))
        return abs(number - round(number)) < 1e-6


@dataclass(frozen=True)
class Finger:
    device: str
    model: str
    row: str
    w: float
    l: float
    gate: str
    left: str
    right: str

    @property
    def hvt(self):
        return self.model.endswith("_hvt")


@dataclass
class Slot:
    index: int
    kind: str
    column: int = 0
    fingers: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)

    def finger(self, row):
        return self.fingers.get(row)


@dataclass
class Placement:
    cell: str
    slots: list
    ports: tuple

    @property
    def gates(self):
        return [slot for slot in self.slots if slot.kind == "G"]


def _terminals(device):
    return device.terminals["sd1"], device.terminals["sd2"]


def columns(devices, tolerance=0.05):
    """Group source devices into gate columns by their x position."""
    ordered = sorted(devices, key=lambda device: device.x)
    groups = []
    for device in ordered:
        if groups and abs(device.x - groups[-1][0].x) < tolerance:
            groups[-1].append(device)
        else:
            groups.append([device])
    result = []
    for group in groups:
        rows = {}
        for device in group:
            if device.row in rows:
                raise MatchsliceError(
                    f"devices {rows[device.row].name} and {device.name} share a gate column "
                    f"in the {device.row} row"
                )
            rows[device.row] = device
        result.append(rows)
    return result


def fold(device, band):
    count = max(1, math.ceil(device.w / band - 1e-9))
    width = device.w / count
    if abs(round(width / GRID) * GRID - width) > 1e-6:
        raise MatchsliceError(
            f"{device.name}: w {device.w} does not split into {count} fingers on the {GRID} um grid"
        )
    return count, round(width / GRID) * GRID


BREAK_COST = 8


def _quality(nets):
    """Cost of one contact column by the nets it stacks: a supply under a
    signal, or two signals, pins the tracks that the signal may take."""
    values = [net for net in nets if net is not None]
    if len(values) < 2 or values[0] == values[1]:
        return 0
    supplies = sum(net in SUPPLIES for net in values)
    return {2: 0, 1: 3, 0: 6}[supplies]


def _states(entry):
    rows = [row for row in ("n", "p") if row in entry]
    states = [{}]
    for row in rows:
        device = entry[row][0]
        a, b = _terminals(device)
        states = [dict(state, **{row: pair}) for state in states for pair in ((a, b), (b, a))]
    return states


def _boundary(left, right):
    shared = True
    for row in ("n", "p"):
        if left is not None and right is not None and row in left and row in right:
            if left[row][1] != right[row][0]:
                shared = False
    if left is None:
        return _quality([right.get("n", (None,))[0], right.get("p", (None,))[0]])
    if right is None:
        return _quality([left.get("n", (None, None))[1], left.get("p", (None, None))[1]])
    if shared:
        nets = []
        for row in ("n", "p"):
            net = left[row][1] if row in left else right[row][0] if row in right else None
            nets.append(net)
        return _quality(nets)
    return (
        BREAK_COST
        + _boundary(left, None)
        + _boundary(None, right)
    )


def orient(positions):
    """Choose source and drain sides of every finger with least breaks and
    least mixed contact columns (a Viterbi pass over the gate positions)."""
    layers = [_states(entry) for entry in positions]
    costs = [[_boundary(None, state) for state in layers[0]]]
    back = [[None] * len(layers[0])]
    for index in range(1, len(layers)):
        row_costs, row_back = [], []
        for state in layers[index]:
            options = [
                (costs[-1][k] + _boundary(previous, state), k)
                for k, previous in enumerate(layers[index - 1])
            ]
            cost, choice = min(options)
            row_costs.append(cost)
            row_back.append(choice)
        costs.append(row_costs)
        back.append(row_back)
    final = [cost + _boundary(state, None) for cost, state in zip(costs[-1], layers[-1])]
    choice = final.index(min(final))
    chosen = []
    for index in range(len(layers) - 1, -1, -1):
        chosen.append(layers[index][choice])
        choice = back[index][choice]
    return list(reversed(chosen))


def place(cell, devices, ports, template):
    bands = {"n": template.n_band_width, "p": template.p_band_width}

    # fingers per gate position
    positions = []
    for column in columns(devices):
        split = {}
        for row, device in column.items():
            count, width = fold(device, bands[row])
            split[row] = (device, count, width)
        span = max(count for _, count, _ in split.values())
        for offset in range(span):
            entry = {}
            for row, (device, count, width) in split.items():
                if offset < count:
                    entry[row] = (device, width)
            positions.append(entry)

    # orientation
    oriented = []
    for entry, state in zip(positions, orient(positions)):
        oriented.append({
            row: Finger(
                device.name, device.model, row, width, device.l,
                device.terminals["gate"], *state[row],
            )
            for row, (device, width) in entry.items()
        })

    # slots, in order; the router sets their columns
    slots = []

    def add(kind):
        slot = Slot(len(slots), kind, len(slots))
        slots.append(slot)
        return slot

    def contact_slot(left, right):
        slot = add("C")
        for row in ("n", "p"):
            nets = set()
            if left and row in left:
                nets.add(left[row].right)
            if right and row in right:
                nets.add(right[row].left)
            if nets:
                slot.nets[row] = nets.pop()
        return slot

    previous = None
    for entry in oriented:
        if previous is None:
            contact_slot(None, entry)
        else:
            clash = any(
                row in previous and row in entry and previous[row].right != entry[row].left
                for row in ("n", "p")
            )
            if clash:
                contact_slot(previous, None)
                add("G")
                contact_slot(None, entry)
            else:
                contact_slot(previous, entry)
        slot = add("G")
        slot.fingers = dict(entry)
        previous = entry
    contact_slot(previous, None)

    # contacts, left off only on a private node inside a series stack
    uses = {}
    for slot in slots:
        for row, net in slot.nets.items():
            uses.setdefault(net, []).append(("sd", slot.index))
        for finger in slot.fingers.values():
            uses.setdefault(finger.gate, []).append(("gate", slot.index))
    for slot in slots:
        for row, net in slot.nets.items():
            private = (
                net not in ports
                and net not in SUPPLIES
                and uses[net] == [("sd", slot.index)]
                and slot.index not in (0, len(slots) - 1)
                and all(row in slots[slot.index + side].fingers for side in (-1, 1))
            )
            slot.contacts[row] = not private
    return Placement(cell, slots, tuple(ports))
