from dataclasses import dataclass

from . import MatchsliceError, rules

# trials of the via2 site search before the retargeter gives up
SITE_SEARCH_LIMIT = 100_000


def _nm(value_um):
    return round(value_um * 1000)


def via2_site_margin():
    """How far a via2 centre stands inside each end of a met2 pin."""
    return round(rules.VIA2_WIDTH.value_um / 2 + rules.MET2_ENCLOSURE_VIA2_ONE_SIDE.value_um, 3)


def via2_clearance():
    """Least distance in x between two via2 on one met3 track, pad to pad at met3.2."""
    pad = rules.VIA2_WIDTH.value_um + 2 * rules.MET3_ENCLOSURE_VIA2.value_um
    return round(pad + rules.MET3_SPACING.value_um, 3)


def via2_sites(low_um, high_um, first_um, pitch_um):
    """Heights of the met3 tracks on which a via2 lands inside met2 from low to high."""
    margin, first, pitch = _nm(via2_site_margin()), _nm(first_um), _nm(pitch_um)
    low, high = _nm(low_um) + margin, _nm(high_um) - margin
    if high < low:
        return ()
    start = -(-(low - first) // pitch)
    return tuple(round((first + index * pitch) / 1000, 3) for index in range(start, (high - first) // pitch + 1))


def pin_span(y_um, first_um, pitch_um, least_length_um, reach=(0, 0)):
    """Ends of a pin whose via1 sits on met1 track y. A pin on a met3 track is
    centred on it, and a pin between two met3 tracks reaches both. reach is
    (down, up), the further met3 tracks that the pin covers below and above
    those."""
    down, up = reach
    margin, first, pitch = _nm(via2_site_margin()), _nm(first_um), _nm(pitch_um)
    grid = _nm(rules.MANUFACTURING_GRID.value_um)
    y, half = _nm(y_um), -(-max(_nm(least_length_um), 2 * margin) // (2 * grid)) * grid
    below = first + (y - first) // pitch * pitch
    above = below if below == y else below + pitch
    if below == above and not down and not up:
        return (y - half) / 1000, (y + half) / 1000
    low, high = below - down * pitch - margin, above + up * pitch + margin
    if below != above:
        low, high = min(low, y - half), max(high, y + half)
    return low / 1000, high / 1000


@dataclass(frozen=True)
class Stub:
    """A pin of one bit: its net, the x of its track and the met1 track of its via1."""

    net: str
    x: float
    y: float


def spans(y_um, first_um, pitch_um, least_length_um, bit_pitch_um, margin_um):
    """The shortest pin on met1 track y and every longer one that stays the
    spine end margin inside its bit, shortest first, then nearest the middle
    of the bit."""
    found = {pin_span(y_um, first_um, pitch_um, least_length_um)}
    count = round(bit_pitch_um / pitch_um)
    for down in range(count):
        for up in range(count):
            low, high = pin_span(y_um, first_um, pitch_um, least_length_um, (down, up))
            if _nm(low) >= _nm(margin_um) and _nm(high) <= _nm(bit_pitch_um) - _nm(margin_um):
                found.add((low, high))
    middle = _nm(bit_pitch_um) / 2
    return sorted(found, key=lambda span: (_nm(span[1]) - _nm(span[0]), abs(_nm(span[0]) + _nm(span[1]) - 2 * middle), span))


def _options(stub, template):
    """Each via2 site that the pin can reach, with the shortest span that reaches it."""
    by_site = {}
    for rank, span in enumerate(template.pin_spans(stub.y)):
        for site in template.via2_sites(*span):
            by_site.setdefault(site, (rank, span))
    return [(site, span) for site, (_, span) in sorted(by_site.items(), key=lambda item: (item[1][0], item[0]))]


def _groups(stubs):
    """Pins linked through neighbours that stand too close for two met3 pads on one track."""
    near = {index: set() for index in range(len(stubs))}
    for first in range(len(stubs)):
        for second in range(first + 1, len(stubs)):
            if abs(stubs[first].x - stubs[second].x) < via2_clearance() - 1e-9:
                near[first].add(second)
                near[second].add(first)
    groups, seen = [], set()
    for start in range(len(stubs)):
        if start in seen:
            continue
        group, waiting = [], [start]
        while waiting:
            index = waiting.pop()
            if index not in seen:
                seen.add(index)
                group.append(index)
                waiting.extend(near[index])
        groups.append(sorted(group))
    return groups, near


def assign(stubs, template, cell="slice"):
    """A span for every pin such that pins too close for two met3 pads on one
    track each reach a via2 site of their own, with the least total length
    that a branch and bound over the sites finds."""
    stubs = sorted(stubs, key=lambda stub: (stub.x, stub.net))
    options = [_options(stub, template) for stub in stubs]
    groups, near = _groups(stubs)
    trials = [0]
    result = {}

    for group in groups:
        best = [None, None]

        def search(at, chosen, total):
            if best[0] is not None and total >= best[0]:
                return
            if at == len(group):
                best[0], best[1] = total, dict(chosen)
                return
            index = group[at]
            for site, span in options[index]:
                trials[0] += 1
                if trials[0] > SITE_SEARCH_LIMIT:
                    raise MatchsliceError(
                        f"{cell}: via2 site search for the pins gave up after {SITE_SEARCH_LIMIT} trials"
                    )
                if any(chosen.get(other, (None,))[0] == site for other in near[index]):
                    continue
                chosen[index] = (site, span)
                search(at + 1, chosen, total + _nm(span[1]) - _nm(span[0]))
                del chosen[index]

        search(0, {}, 0)
        if best[1] is None:
            names = ", ".join(stubs[index].net for index in group)
            raise MatchsliceError(
                f"{cell}: pins {names} cannot each take via2 on a met3 track of its own inside the bit"
            )
        result.update({stubs[index].net: span for index, (_, span) in best[1].items()})
    return result
