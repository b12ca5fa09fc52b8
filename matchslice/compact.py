import math
from dataclasses import dataclass

from . import rules

CONTACT_REACH = rules.LICON_WIDTH.value_um / 2 + rules.DIFFUSION_ENCLOSURE_LICON.value_um

SPACING = {
    "poly": rules.POLY_SPACING,
    "licon": rules.LICON_SPACING,
    "locali": rules.LI_SPACING,
    "mcon": rules.MCON_SPACING,
    "metal1": rules.MET1_SPACING,
}
WIDEST_SPACING = max(rule.value_um for rule in SPACING.values())

# magic's contact layers, each a licon
RULE_LAYER = {"pc": "licon", "ndc": "licon", "pdc": "licon"}


@dataclass(frozen=True)
class Shape:
    """A rectangle of one column on a magic layer, x from the column's centre."""

    layer: str
    net: str
    left: float
    bottom: float
    right: float
    top: float


def clear(first, second, offset):
    """Whether a shape of one column keeps its layer's spacing from a shape of
    a column offset to its right. Corners count as near as edges, as in Magic."""
    kind = RULE_LAYER.get(first.layer, first.layer)
    if kind != RULE_LAYER.get(second.layer, second.layer):
        return True
    space = SPACING[kind].value_um - 1e-9
    x_gap = max(second.left + offset - first.right, first.left - second.right - offset)
    y_gap = max(second.bottom - first.top, first.bottom - second.top)
    if x_gap >= space or y_gap >= space:
        return True
    # met1 of one net merges where it overlaps, as pads on their own track do
    return first.layer == "metal1" and first.net == second.net and x_gap <= 0 and y_gap <= 0


def gate_contact_distance(length):
    """Centre of a gate to centre of a diffusion contact beside it, at licon.11."""
    return length / 2 + rules.DIFFUSION_LICON_SPACING_GATE.value_um + rules.LICON_WIDTH.value_um / 2


def width_step_distance(length):
    """Centre of a gate to the contact column where the diffusion beyond it is
    wider: the gate's poly end stands beside that diffusion, at poly.4."""
    return length / 2 + rules.POLY_SPACING_DIFFUSION.value_um + CONTACT_REACH


def gate_pitch(first_length, second_length):
    return first_length / 2 + rules.POLY_SPACING.value_um + second_length / 2


def hvt_pitch(first_length, second_length):
    return first_length / 2 + rules.HVT_GATE_SPACING_SVT_GATE.value_um + second_length / 2


def break_pitch():
    """Contact to contact across a break in the diffusion, at difftap.3."""
    return 2 * CONTACT_REACH + rules.DIFFUSION_SPACING.value_um


def _length(slot):
    return max(finger.l for finger in slot.fingers.values())


def device_distance(slots, left, right, template):
    """Least distance in um from column left to column right that the devices
    between them need, or 0 where they set none."""
    first, second = slots[left], slots[right]
    if right == left + 1:
        if first.kind == "G":
            gate, contact, far = first, second, right + 1
        else:
            gate, contact, far = second, first, left - 1
        if not gate.fingers:
            # an empty gate marks a break and stands one grid step past the contact before it
            return template.column_pitch if gate is second else 0.0
        other = slots[far] if 0 <= far < len(slots) else None
        need = template.gate_contact
        for row, finger in gate.fingers.items():
            if contact.contacts.get(row):
                need = max(need, gate_contact_distance(finger.l))
            neighbour = other.finger(row) if other is not None else None
            if neighbour is not None and neighbour.w > finger.w + 1e-9:
                need = max(need, template.width_step, width_step_distance(finger.l))
        return need
    if right == left + 2 and first.kind == "G":
        if not (first.fingers and second.fingers):
            return 0.0
        need = max(template.uncontacted_pitch, gate_pitch(_length(first), _length(second)))
        a, b = first.finger("p"), second.finger("p")
        if a is not None and b is not None and a.hvt != b.hvt:
            need = max(need, template.hvt_pitch, hvt_pitch(a.l, b.l))
        return need
    if right == left + 2 and not slots[left + 1].fingers:
        return max(template.break_pitch, break_pitch())
    return 0.0


def grid_steps(distance, grid):
    return math.ceil(round(distance / grid, 6))


def device_steps(slots, left, right, template):
    """Least grid steps that the devices set from column left to column right, one or two columns on."""
    steps = grid_steps(device_distance(slots, left, right, template), template.column_pitch)
    if right == left + 2:
        steps = max(steps, device_steps(slots, left, left + 1, template) + device_steps(slots, left + 1, right, template))
    return steps


def _extent(shapes):
    if not shapes:
        return 0.0, 0.0
    return -min(shape.left for shape in shapes), max(shape.right for shape in shapes)


def first_clash(left_shapes, right_shapes, offset):
    for first in left_shapes:
        for second in right_shapes:
            if not clear(first, second, offset):
                return first, second
    return None


def positions(slots, shapes, template, on_track=()):
    """Grid steps of every column from the first. Each column stands as far left
    as the devices and the shapes of the columns before it allow, and a column
    in on_track one step further where that leaves it off a vertical track."""
    grid = template.column_pitch
    extents = [_extent(items) for items in shapes]
    steps = []
    for index in range(len(slots)):
        step = 0
        for left in (index - 1, index - 2):
            if left >= 0:
                step = max(step, steps[left] + grid_steps(device_distance(slots, left, index, template), grid))
        while True:
            moved = False
            for left in range(index):
                offset = (step - steps[left]) * grid
                if offset - extents[left][1] - extents[index][0] >= WIDEST_SPACING:
                    continue
                if first_clash(shapes[left], shapes[index], offset):
                    step += 1
                    moved = True
                    break
            if not moved and index in on_track and not template.on_track_step(step):
                step += 1
                moved = True
            if not moved:
                break
        steps.append(step)
    return steps
