import math
from dataclasses import dataclass

from . import MatchsliceError, compact, rules
from .pins import Stub, assign as assign_pins
from .compact import Shape
from .magic import Layout
from .place import SUPPLIES

LICON = rules.LICON_WIDTH.value_um
LI_SPACE = rules.LI_SPACING.value_um
LI_OVERLAP = rules.LI_ENCLOSURE_LICON_ONE_SIDE.value_um
DIFF_OVERLAP_Y = rules.DIFFUSION_ENCLOSURE_LICON_ONE_SIDE.value_um
DIFF_OVERLAP_X = rules.DIFFUSION_ENCLOSURE_LICON.value_um
POLY_OVERLAP = rules.POLY_ENCLOSURE_LICON.value_um
POLY_OVERLAP_WIDE = rules.POLY_ENCLOSURE_LICON_ONE_SIDE.value_um
ENDCAP = rules.POLY_ENDCAP.value_um
MCON_HALF = rules.MCON_WIDTH.value_um / 2
M1_WIRE_HALF = rules.MET1_WIDTH.value_um / 2
M1_PAD_HALF_X = MCON_HALF + rules.MET1_ENCLOSURE_MCON_ONE_SIDE.value_um
M1_PAD_HALF_Y = MCON_HALF + rules.MET1_ENCLOSURE_MCON.value_um
M1_SPACE = rules.MET1_SPACING.value_um

# Magic draws via1 as the cut with its 0.055 um enclosure, 0.26 um square
VIA_HALF = rules.VIA1_WIDTH.value_um / 2 + rules.MET1_ENCLOSURE_VIA1.value_um
M1_VIA_HALF_X = VIA_HALF + rules.MET1_ENCLOSURE_VIA1_ONE_SIDE.value_um - rules.MET1_ENCLOSURE_VIA1.value_um

# rail contacts sit 0.10 um inside the bit, on a widened rail, so that the
# mirrored neighbour's contact is the 0.19 um of mcon.2 away
MCON_RAIL = (0.10, 0.27)
RAIL_PAD = 0.30

SEARCH_LIMIT = 100_000

# trials the track search spends past its best assignment before it keeps it
IMPROVEMENT_LIMIT = 5_000


@dataclass
class Terminal:
    net: str
    slot: int
    kind: str
    low: float
    high: float
    level: str = None


class _SearchSpent(Exception):
    pass


class _Widening:
    """Grid steps that the shapes of each pair of neighbouring columns add to
    the least distance of their devices, counted as the track search assigns
    the last net that the pair holds."""

    def __init__(self, router, order):
        self.router = router
        slots, template = router.placement.slots, router.template
        routed = set(order)
        self.nets = [sorted({t.net for t in router.terminals if t.slot == slot.index and t.net in routed})
                     for slot in slots]
        rank = {net: index for index, net in enumerate(order)}
        self.due = {}
        self.base = {}
        self.cache = {}
        for left in range(len(slots)):
            for right in (left + 1, left + 2):
                if right >= len(slots) or (right == left + 2 and not (slots[left].fingers and slots[right].fingers)):
                    continue
                held = set(self.nets[left]) | set(self.nets[right])
                if not held:
                    continue
                self.base[(left, right)] = compact.device_steps(slots, left, right, template)
                self.due.setdefault(max(held, key=rank.get), []).append((left, right))

    def _shapes(self, slot, tracks):
        key = (slot, tuple(tracks[net] for net in self.nets[slot]))
        if key not in self.cache:
            self.cache[key] = self.router.shapes(slot, tracks)
        return self.cache[key]

    def added(self, net, tracks):
        grid = self.router.template.column_pitch
        total = 0
        for left, right in self.due.get(net, ()):
            key = (left, right, tuple(tracks[n] for n in self.nets[left]), tuple(tracks[n] for n in self.nets[right]))
            if key not in self.cache:
                base = self.base[(left, right)]
                first, second = self._shapes(left, tracks), self._shapes(right, tracks)
                step = base
                while step < base + 4 and compact.first_clash(first, second, step * grid):
                    step += 1
                self.cache[key] = step - base
            total += self.cache[key]
        return total


@dataclass
class Route:
    layout: Layout
    tracks: dict
    pins: dict
    width: float
    jumpers: list


def _pad_licon(template, level):
    low, high = template.window
    return (low, low + LICON) if level == "lower" else (high - LICON, high)


def _level_for(template, y):
    lower = _pad_licon(template, "lower")
    upper = _pad_licon(template, "upper")
    middle = (lower[1] + upper[0]) / 2
    return "lower" if y < middle else "upper"


def _contact_range(template, row, width):
    if row == "n":
        top = template.n_band[1]
        return top - width + DIFF_OVERLAP_Y, top - DIFF_OVERLAP_Y
    bottom = template.p_band[0]
    return bottom + DIFF_OVERLAP_Y, bottom + width - DIFF_OVERLAP_Y


def _contact_width(placement, slot, row):
    widths = []
    for side in (-1, 1):
        index = slot.index + side
        if 0 <= index < len(placement.slots):
            finger = placement.slots[index].finger(row)
            if finger is not None:
                widths.append(finger.w)
    return max(widths)


def terminals(placement, template):
    result = []
    for slot in placement.slots:
        if slot.kind == "C":
            for row, net in slot.nets.items():
                if not slot.contacts[row]:
                    continue
                low, high = _contact_range(template, row, _contact_width(placement, slot, row))
                result.append(Terminal(net, slot.index, f"{row}sd", low - LI_OVERLAP, high + LI_OVERLAP))
        else:
            n, p = slot.finger("n"), slot.finger("p")
            if n and p and n.gate == p.gate:
                result.append(Terminal(n.gate, slot.index, "gate", 0, 0))
            elif n and p:
                low, high = _pad_licon(template, "lower")
                result.append(Terminal(n.gate, slot.index, "ngate", low, high, "lower"))
                low, high = _pad_licon(template, "upper")
                result.append(Terminal(p.gate, slot.index, "pgate", low, high, "upper"))
            elif n or p:
                finger = n or p
                result.append(Terminal(finger.gate, slot.index, "gate", 0, 0))
    for terminal in result:
        if terminal.net in SUPPLIES and terminal.kind.endswith("gate"):
            raise MatchsliceError(f"{placement.cell}: a gate on {terminal.net} has no tie cell yet")
        if terminal.net == "VSS" and terminal.kind == "psd" or terminal.net == "VDD" and terminal.kind == "nsd":
            raise MatchsliceError(f"{placement.cell}: {terminal.net} on a {terminal.kind[0]} diffusion")
    return result


def _interval(template, terminal, y):
    if terminal.net == "VSS":
        return MCON_RAIL[0], terminal.high
    if terminal.net == "VDD":
        return terminal.low, template.bit_pitch - MCON_RAIL[0]
    if terminal.kind == "gate":
        low, high = _pad_licon(template, "lower" if y is None else _level_for(template, y))
    else:
        low, high = terminal.low, terminal.high
    if y is None:
        return low, high
    return min(low, y - MCON_HALF), max(high, y + MCON_HALF)


def _merge(spans):
    """Merge li spans of one net in one slot, which share a single strap."""
    low = min(span[0] for span in spans)
    high = max(span[1] for span in spans)
    return low, high


class Router:
    def __init__(self, placement, template, spines=None):
        self.placement = placement
        self.template = template
        self.terminals = terminals(placement, template)
        self.by_net = {}
        for terminal in self.terminals:
            self.by_net.setdefault(terminal.net, []).append(terminal)
        self.spines = dict(spines or {})
        self.pin_nets = [port for port in placement.ports if port not in SUPPLIES and port not in self.spines]
        for net in [*self.pin_nets, *self.spines]:
            if net not in self.by_net:
                raise MatchsliceError(f"{placement.cell}: port {net} touches no device")
        self.spine_slots = {}
        self.routed = sorted(
            (
                net for net, items in self.by_net.items()
                if net not in SUPPLIES and (
                    len({t.slot for t in items}) > 1 or net in self.pin_nets or net in self.spines
                )
            ),
            key=lambda net: (-len({t.slot for t in self.by_net[net]}), net),
        )
        for net, items in self.by_net.items():
            if net not in SUPPLIES and net not in self.routed and len(items) < 2:
                raise MatchsliceError(f"{placement.cell}: net {net} has one terminal and no port")
        self.jumpers = {}

    def x(self, slot):
        return self.template.x(self.placement.slots[slot].column)

    def track_number(self, slot):
        """The slice's vertical track over a column, counted from the slice's left edge."""
        return self.template.track_number(self.x(slot))

    def on_track(self, slot):
        """Whether a column stands on a vertical track, where met2 may land."""
        return self.template.on_track_step(self.placement.slots[slot].column)

    def span(self, net):
        slots = [t.slot for t in self.by_net[net]]
        if net in self.spine_slots:
            slots.append(self.spine_slots[net])
        return min(slots), max(slots)

    def landing_track(self, terminal):
        """The track at a gate pad's level, where a jumper's via1 lands on its mcon."""
        lower, upper = self.template.jumper_tracks
        return lower if terminal.level == "lower" else upper

    def _y(self, terminal, tracks):
        if (terminal.net, terminal.slot) in self.jumpers:
            return self.jumpers[(terminal.net, terminal.slot)]
        return tracks.get(terminal.net)

    def slot_spans(self, slot, tracks):
        spans = {}
        for terminal in self.terminals:
            if terminal.slot != slot:
                continue
            y = self._y(terminal, tracks)
            if y is None and terminal.net not in SUPPLIES and terminal.net in self.routed:
                continue
            spans.setdefault(terminal.net, []).append(_interval(self.template, terminal, y))
        return {net: _merge(items) for net, items in spans.items()}

    def pads(self, slot, tracks):
        """(y, net) of every met1 pad in a column: mcon over a strap, and both
        via1 landings of a jumper."""
        found = set()
        for terminal in self.terminals:
            if terminal.slot == slot and terminal.net in tracks:
                found.add((self._y(terminal, tracks), terminal.net))
                found.add((tracks[terminal.net], terminal.net))
        return sorted(found)

    def _fits(self, net, y, tracks):
        low, high = self.span(net)
        for other, other_y in tracks.items():
            if other_y == y:
                other_low, other_high = self.span(other)
                if not (high < other_low or other_high < low):
                    return False
        for (other, slot), pad in self.jumpers.items():
            if other != net and pad == y and low <= slot <= high:
                return False
        trial = dict(tracks)
        trial[net] = y
        for slot in {t.slot for t in self.by_net[net]}:
            spans = sorted(self.slot_spans(slot, trial).values())
            for (_, first_high), (second_low, _) in zip(spans, spans[1:]):
                if second_low - first_high < LI_SPACE - 1e-9:
                    return False
            pads = self.pads(slot, trial)
            for first, second in zip(pads, pads[1:]):
                if first[1] != second[1] and second[0] - first[0] < 2 * M1_PAD_HALF_Y + M1_SPACE - 1e-9:
                    return False
        return True

    def _fixed_li(self, slot):
        """li1 spans of a column that stand wherever the tracks fall: diffusion
        contacts, rail straps and the pads of split gates."""
        spans = []
        for terminal in self.terminals:
            if terminal.slot == slot and (terminal.kind.endswith("sd") or terminal.level):
                spans.append(_interval(self.template, terminal, None))
        return spans

    def _crowding(self, net, y):
        """Neighbouring columns whose fixed li1 a net's straps would come within
        li.3 of on track y, each of which holds that neighbour a grid step further off."""
        count = 0
        for terminal in self.by_net[net]:
            low, high = _interval(self.template, terminal, y)
            for slot in (terminal.slot - 1, terminal.slot + 1):
                if any(high + LI_SPACE > other_low + 1e-9 and other_high + LI_SPACE > low + 1e-9
                       for other_low, other_high in self._fixed_li(slot)):
                    count += 1
        return count

    def _search(self, trials):
        order = self.routed
        preferred = {}
        for net in order:
            ys = []
            for terminal in self.by_net[net]:
                if terminal.kind.endswith("sd") or terminal.level:
                    ys.append((terminal.low + terminal.high) / 2)
                else:
                    ys.append(sum(self.template.window) / 2)
            mean = sum(ys) / len(ys)
            preferred[net] = sorted(
                self.template.tracks, key=lambda track: (self._crowding(net, track), abs(track - mean)),
            )

        widening = _Widening(self, order)
        best = {"tracks": None, "cost": math.inf}

        def search(index, tracks, cost):
            if cost >= best["cost"]:
                return
            if index == len(order):
                best.update(tracks=tracks, cost=cost, found=trials[0])
                return
            net = order[index]
            for y in preferred[net]:
                trials[0] += 1
                if best["tracks"] is not None and trials[0] - best["found"] > IMPROVEMENT_LIMIT:
                    raise _SearchSpent
                if trials[0] > SEARCH_LIMIT:
                    if best["tracks"] is None:
                        raise MatchsliceError(
                            f"{self.placement.cell}: track search gave up after {SEARCH_LIMIT} trials "
                            f"for nets {self._spans_text()}"
                        )
                    raise _SearchSpent
                if self._fits(net, y, tracks):
                    trial = {**tracks, net: y}
                    search(index + 1, trial, cost + widening.added(net, trial))

        try:
            search(0, {}, 0)
        except _SearchSpent:
            pass
        return best["tracks"], best["cost"]

    def _spans_text(self):
        return ", ".join(f"{net} (columns {'%d to %d' % self.span(net)})" for net in self.routed)

    def crossed_pairs(self):
        """Neighbouring split gate columns of one pair of nets whose n and p
        gates swap: a transmission gate or a clocked inverter. Each net's pad
        is low in one column and high in the other, so their li1 straps would
        cross on the way to single tracks."""
        split = {}
        for terminal in self.terminals:
            if terminal.kind in ("ngate", "pgate"):
                split.setdefault(terminal.slot, {})[terminal.kind[0]] = terminal
        last = {}
        pairs = []
        for slot in sorted(split):
            gates = split[slot]
            key = frozenset(terminal.net for terminal in gates.values())
            if len(key) != 2:
                continue
            if key in last and split[last[key]]["n"].net != gates["n"].net:
                pairs.append((last[key], slot))
            last[key] = slot
        return [(left, right, split[left], split[right]) for left, right in pairs]

    def _jumper_choices(self, pair):
        """Jumpers that uncross a pair: both lower pads or both upper pads,
        one of each net, reach their tracks on met2, and the other two pads
        keep their li1 straps on one side of the window. Both nets of a pair
        have gates in two columns, so both are routed."""
        _, _, first, second = pair
        return [[first[row], second[row]] for row in ("n", "p")]

    def assign(self):
        trials = [0]
        self.jumpers = {}
        pairs = self.crossed_pairs()

        # a crossed pair never fits without a jumper, and proving so can take the whole search
        if not pairs:
            tracks, _ = self._search(trials)
            if tracks is not None:
                return tracks

        options = [self._jumper_choices(pair) for pair in pairs]

        def combinations(index, chosen):
            if index == len(options):
                yield dict(chosen)
                return
            for pads in options[index]:
                if any(slot == terminal.slot for _, slot in chosen for terminal in pads):
                    continue
                added = {(terminal.net, terminal.slot): self.landing_track(terminal) for terminal in pads}
                yield from combinations(index + 1, {**chosen, **added})

        best = (math.inf, None, None)
        for jumpers in (combinations(0, {}) if options else ()):
            self.jumpers = jumpers
            tracks, cost = self._search(trials)
            if tracks is not None and cost < best[0]:
                best = (cost, tracks, jumpers)
        if best[1] is not None:
            self.jumpers = best[2]
            return best[1]

        self.jumpers = {}
        crossed = "; ".join(
            f"{first['n'].net} and {first['p'].net} crossed in columns {left} and {right}"
            for left, right, first, _ in pairs
        )
        raise MatchsliceError(
            f"{self.placement.cell}: no track assignment fits the {len(self.template.tracks)} met1 tracks "
            f"for nets {self._spans_text()}" + (f"; {crossed}" if crossed else "")
        )

    def levels(self, slot, tracks):
        """Pad level of the gate of each row in a column."""
        found = {}
        for terminal in self.terminals:
            if terminal.slot != slot:
                continue
            if terminal.kind == "ngate":
                found["n"] = "lower"
            elif terminal.kind == "pgate":
                found["p"] = "upper"
            elif terminal.kind == "gate":
                level = _level_for(self.template, tracks[terminal.net]) if terminal.net in tracks else "lower"
                found["n"] = found["p"] = level
        return found

    def shapes(self, slot, tracks):
        """What a column draws beside its diffusion, which its neighbours must clear:
        poly, contacts, li1, mcon and met1 pads, x from the column's centre."""
        template = self.template
        column = self.placement.slots[slot]
        found = []

        def add(layer, net, left, bottom, right, top):
            found.append(Shape(layer, net, left, bottom, right, top))

        # poly, gate pads and diffusion contacts
        if column.kind == "G" and column.fingers:
            levels = self.levels(slot, tracks)
            for finger in column.fingers.values():
                low, high = _gate_poly(template, finger, levels[finger.row])
                add("poly", finger.gate, -finger.l / 2, low, finger.l / 2, high)
            half = max(LICON / 2 + POLY_OVERLAP_WIDE, max(f.l for f in column.fingers.values()) / 2)
            pads = {level: column.fingers[row].gate for row, level in levels.items() if row in column.fingers}
            for level, net in sorted(pads.items()):
                low, high = _pad_licon(template, level)
                add("poly", net, -half, low - POLY_OVERLAP, half, high + POLY_OVERLAP)
                add("locali", net, -LICON / 2 - LI_OVERLAP, low, LICON / 2 + LI_OVERLAP, high)
                add("pc", net, -LICON / 2, low, LICON / 2, high)
        for row, net in column.nets.items():
            if column.contacts.get(row):
                low, high = _contact_range(template, row, _contact_width(self.placement, column, row))
                add("ndc" if row == "n" else "pdc", net, -LICON / 2, low, LICON / 2, high)

        # li1 straps, mcon pads and rail contacts
        for net, (low, high) in self.slot_spans(slot, tracks).items():
            add("locali", net, -LICON / 2, low, LICON / 2, high)
            if net in SUPPLIES:
                for layer, box in _rail_contact_boxes(net, template):
                    add(layer, net, box[0], box[1], box[2], box[3])
        for net in sorted({t.net for t in self.terminals if t.slot == slot and t.net in tracks}):
            y = self.jumpers.get((net, slot), tracks[net])
            add("metal1", net, -M1_PAD_HALF_X, y - M1_PAD_HALF_Y, M1_PAD_HALF_X, y + M1_PAD_HALF_Y)
            add("mcon", net, -MCON_HALF, y - MCON_HALF, MCON_HALF, y + MCON_HALF)
            if (net, slot) in self.jumpers:
                found.extend(_via_pad(net, y))
                found.extend(_via_pad(net, tracks[net]))
        return found

    def place_columns(self, tracks):
        """Compact the columns onto the grid and choose the column of every pin
        and spine. Jumper, spine and pin columns stand on vertical tracks, with
        a grid step inserted before them where the compaction leaves them off."""
        slots = self.placement.slots
        shapes = [self.shapes(index, tracks) for index in range(len(slots))]
        on_track = {slot for _, slot in self.jumpers}
        pins = {}

        def settle():
            steps = compact.positions(slots, shapes, self.template, on_track)
            for slot, step in zip(slots, steps):
                slot.column = step

        settle()

        # spines over the gate that reaches their track
        for net, track in self.spines.items():
            gates = sorted({t.slot for t in self.by_net[net] if t.kind.endswith("gate")} - on_track)
            reached = {}
            for slot in gates:
                step = slots[slot].column
                step += 0 if self.template.on_track_step(step) else 1
                reached[slot] = round(self.template.track_number(self.template.x(step)))
            chosen = [slot for slot in gates if reached[slot] == track]
            if not chosen:
                where = ", ".join(f"{reached[slot]:g}" for slot in gates) or "none"
                raise MatchsliceError(
                    f"{self.placement.cell}: spine {net} on track {track} stands over no gate of {net}; "
                    f"its gates stand on tracks {where}"
                )
            slot = chosen[0]
            self.spine_slots[net] = slot
            on_track.add(slot)
            shapes[slot] = shapes[slot] + _via_pad(net, tracks[net])
            pins[net] = slot
            settle()
            if not _via_clears(self.pads(slot, tracks), tracks[net], net):
                raise MatchsliceError(
                    f"{self.placement.cell}: the via of spine {net} in column {slot} is too near "
                    f"a pad of another net"
                )
            if round(self.track_number(slot)) != track:
                raise MatchsliceError(
                    f"{self.placement.cell}: spine {net}'s gate in column {slot} moves to track "
                    f"{round(self.track_number(slot))} beside its neighbours, off track {track}"
                )

        # pins, on a column already on a track where one clears, else on a gate or contact of the net
        for net in self.pin_nets:
            y = tracks[net]
            choices = self.pin_choices(net, tracks, set(pins.values()))
            if not choices:
                raise MatchsliceError(f"{self.placement.cell}: no column takes the pin of {net}")
            pad = _via_pad(net, y)
            ready = [slot for slot in choices if self.on_track(slot) and self._clears_neighbours(slot, pad, shapes)]
            slot = ready[0] if ready else choices[0]
            pins[net] = slot
            on_track.add(slot)
            shapes[slot] = shapes[slot] + pad
            if not ready:
                settle()

        width = round(self.x(len(slots) - 1) + self.template.first_column, 3)
        width = round(math.ceil(round(width / self.template.vertical_pitch, 6)) * self.template.vertical_pitch, 3)
        if width > self.template.longest_row:
            raise MatchsliceError(
                f"{self.placement.cell}: row is {width:.2f} um wide, over the longest row between taps "
                f"({self.template.longest_row} um)"
            )
        return pins, width

    def pin_choices(self, net, tracks, taken):
        """Columns that can hold the pin of net, its own columns first, each
        group nearest the middle of the net first."""
        slots = self.placement.slots
        low, high = self.span(net)
        middle = (low + high) / 2
        own = {t.slot for t in self.by_net[net]}
        taken = set(taken) | {slot for _, slot in self.jumpers}
        return [
            slot for slot in sorted(range(low, high + 1), key=lambda slot: (slot not in own, abs(slot - middle), slot))
            if slot not in taken and (slots[slot].kind == "C" or slots[slot].fingers)
            and _via_clears(self.pads(slot, tracks), tracks[net], net)
        ]

    def _clears_neighbours(self, slot, added, shapes):
        x = self.x(slot)
        for other in range(len(self.placement.slots)):
            if other == slot:
                continue
            offset = round(x - self.x(other), 6)
            first, second, offset = (shapes[other], added, offset) if offset >= 0 else (added, shapes[other], -offset)
            if compact.first_clash(first, second, offset):
                return False
        return True

    def pin_spans(self, columns, tracks):
        """Ends of every pin stub, long enough that each pin reaches a via2 site
        of its own where its neighbours stand too close to share a met3 track."""
        stubs = [Stub(net, self.x(slot), tracks[net]) for net, slot in columns.items() if net not in self.spines]
        return assign_pins(stubs, self.template, self.placement.cell)


def _gate_poly(template, finger, level):
    """Bottom and top of a finger's poly, from its end cap to its pad."""
    licon = _pad_licon(template, level)
    if finger.row == "n":
        return template.n_band[1] - finger.w - ENDCAP, licon[1] + POLY_OVERLAP
    return licon[0] - POLY_OVERLAP, template.p_band[0] + finger.w + ENDCAP


def _via_pad(net, y):
    return [Shape("metal1", net, -M1_VIA_HALF_X, y - VIA_HALF, M1_VIA_HALF_X, y + VIA_HALF)]


def _rail_contact_boxes(net, template):
    if net == "VSS":
        low, high, pad = MCON_RAIL[0], MCON_RAIL[1], (0, RAIL_PAD)
    else:
        top = template.bit_pitch
        low, high, pad = top - MCON_RAIL[1], top - MCON_RAIL[0], (top - RAIL_PAD, top)
    return [("metal1", (-M1_PAD_HALF_X, pad[0], M1_PAD_HALF_X, pad[1])),
            ("mcon", (-MCON_HALF, low, MCON_HALF, high))]


def _via_clears(pads, y, net):
    """Whether a via1 pad on track y keeps met1.2 from the pads of other nets in its column."""
    return all(abs(track - y) >= 2 * VIA_HALF + M1_SPACE - 1e-9 or other == net for track, other in pads)


def rail_contact(layout, xc, net, template):
    for layer, (x1, y1, x2, y2) in _rail_contact_boxes(net, template):
        layout.paint(layer, xc + x1, y1, xc + x2, y2)


def draw(placement, template, spines=None):
    router = Router(placement, template, spines)
    tracks = router.assign()
    pins, width = router.place_columns(tracks)
    layout = Layout(placement.cell)
    x = router.x

    n_top = template.n_band[1]
    p_bottom = template.p_band[0]

    # wells and rails
    layout.paint("nwell", 0, template.nwell_edge, width, template.bit_pitch)
    rail = template.rail_width / 2
    layout.paint("metal1", 0, 0, width, rail)
    layout.paint("metal1", 0, template.bit_pitch - rail, width, template.bit_pitch)

    # devices
    for slot in placement.gates:
        xc = x(slot.index)
        left, right = x(slot.index - 1), x(slot.index + 1)
        n, p = slot.finger("n"), slot.finger("p")
        for finger in (n, p):
            if finger is None:
                continue
            if finger.row == "n":
                low, high = n_top - finger.w, n_top
                layer = "ndiff"
            else:
                low, high = p_bottom, p_bottom + finger.w
                layer = "pdiff"
            layout.paint(layer, left - LICON / 2 - DIFF_OVERLAP_X, low, right + LICON / 2 + DIFF_OVERLAP_X, high)
            if finger.hvt:
                layout.paint("pfethvt", xc - finger.l / 2, low, xc + finger.l / 2, high)

    # poly, contacts, li1 straps, mcon pads and jumper landings of every column
    for slot in placement.slots:
        xc = x(slot.index)
        for shape in router.shapes(slot.index, tracks):
            layout.paint(shape.layer, xc + shape.left, shape.bottom, xc + shape.right, shape.top)

    # met1 tracks
    for net, y in tracks.items():
        low, high = router.span(net)
        if net in pins:
            low, high = min(low, pins[net]), max(high, pins[net])
        layout.paint("metal1", x(low) - M1_PAD_HALF_X, y - M1_WIRE_HALF, x(high) + M1_PAD_HALF_X, y + M1_WIRE_HALF)

    # met2 jumpers from a gate pad to its net's track
    jumpers = []
    for (net, slot), pad in sorted(router.jumpers.items()):
        xc, y = x(slot), tracks[net]
        _via(layout, xc, pad, landing=False)
        _via(layout, xc, y, landing=False)
        end = rules.VIA1_WIDTH.value_um / 2 + template.jumper_overhang
        box = (xc - VIA_HALF, min(pad, y) - end, xc + VIA_HALF, max(pad, y) + end)
        layout.paint("metal2", *box)
        jumpers.append((net, slot, box))

    # pins and spine vias
    pin_boxes = {}
    half_width = template.pin_width / 2
    spans = router.pin_spans(pins, tracks)
    for net, slot in pins.items():
        xc, y = x(slot), tracks[net]
        _via(layout, xc, y)
        if net in router.spines:
            pin_boxes[net] = (xc - half_width, y - VIA_HALF, xc + half_width, y + VIA_HALF)
            continue
        low, high = spans[net]
        layout.paint("metal2", xc - half_width, low, xc + half_width, high)
        pin_boxes[net] = (xc - half_width, low, xc + half_width, high)

    return Route(layout, tracks, pin_boxes, width, jumpers)


def _via(layout, xc, y, landing=True):
    """A via1 with its met2, and its met1 landing unless the column's shapes carry it."""
    if landing:
        for shape in _via_pad(None, y):
            layout.paint(shape.layer, xc + shape.left, shape.bottom, xc + shape.right, shape.top)
    layout.paint("metal2", xc - VIA_HALF, y - VIA_HALF, xc + VIA_HALF, y + VIA_HALF)
    layout.paint("via1", xc - VIA_HALF, y - VIA_HALF, xc + VIA_HALF, y + VIA_HALF)
