from dataclasses import replace
from itertools import product
from pathlib import Path

import pytest

from matchslice import MatchsliceError, pins, retarget, source
from matchslice.pins import Stub

TEMPLATE = retarget.template()
CASES = Path(__file__).parent / "cases" / "retarget"
PITCH = 0.46


def _own_sites(spans, stubs):
    """Whether pins too close for two met3 pads can each take a via2 site of
    their own, tried over every choice of sites."""
    ordered = sorted(stubs, key=lambda stub: stub.x)
    sites = [TEMPLATE.via2_sites(*spans[stub.net]) for stub in ordered]
    for chosen in product(*sites):
        if all(
            chosen[first] != chosen[second]
            for first in range(len(ordered)) for second in range(first + 1, len(ordered))
            if abs(ordered[first].x - ordered[second].x) < pins.via2_clearance() - 1e-9
        ):
            return True
    return False


def _length(spans):
    return round(sum(high - low for low, high in spans.values()), 3)


def test_pin_reaching_further_tracks_covers_them():
    assert TEMPLATE.pin_span(1.70, (0, 0)) == TEMPLATE.pin_span(1.70) == (1.36, 2.04)
    assert TEMPLATE.pin_span(1.70, (1, 1)) == (0.835, 2.565)
    assert TEMPLATE.via2_sites(*TEMPLATE.pin_span(1.70, (1, 1))) == (1.02, 1.70, 2.38)
    assert TEMPLATE.pin_span(2.04, (0, 1)) == (1.515, 3.245)
    assert TEMPLATE.pin_span(1.70, (1, 0)) == (0.835, 1.885)


def test_spans_stop_the_spine_margin_inside_the_bit_shortest_first():
    spans = TEMPLATE.pin_spans(1.02)
    assert spans[0] == (0.68, 1.36)
    assert spans[1] == (0.835, 1.885)
    lengths = [round(high - low, 3) for low, high in spans]
    assert lengths == sorted(lengths)
    assert min(low for low, _ in spans) == 0.155
    assert max(high for _, high in spans) == 3.925


def test_every_via2_site_of_the_bit_is_reachable_from_every_track():
    for y in TEMPLATE.tracks:
        reached = {site for span in TEMPLATE.pin_spans(y) for site in TEMPLATE.via2_sites(*span)}
        assert reached == {0.34, 1.02, 1.70, 2.38, 3.06, 3.74}, y


def test_four_pins_on_neighbouring_tracks_each_take_a_site():
    # the and21nor_x0 pins as the compact column model placed them
    stubs = [Stub("i0", 1.61, 2.04), Stub("i1", 2.07, 1.70), Stub("nq", 2.53, 2.04), Stub("i2", 2.99, 2.38)]
    spans = pins.assign(stubs, TEMPLATE)
    assert _own_sites(spans, stubs)
    shortest = {stub.net: TEMPLATE.pin_span(stub.y) for stub in stubs}
    assert not _own_sites(shortest, stubs)
    assert _length(spans) == round(_length(shortest) + 0.37, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_least_length_is_found_past_the_first_assignment(order):
    # the first pin's lower site would force its neighbour longer; its upper one costs nothing
    stubs = [Stub("p", order * 0, 2.04), Stub("q", order * PITCH, 1.70), Stub("r", order * 2 * PITCH, 2.38)]
    spans = pins.assign(stubs, TEMPLATE)
    assert spans == {stub.net: TEMPLATE.pin_span(stub.y) for stub in stubs}


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_of_two_pins_the_one_with_a_second_site_keeps_its_length(first, second):
    # a pin between two met3 tracks has two sites, one on a track has one
    stubs = [Stub(first, 0, 1.70), Stub(second, PITCH, 2.04)]
    spans = pins.assign(stubs, TEMPLATE)
    assert spans == {first: TEMPLATE.pin_span(1.70), second: TEMPLATE.pin_span(2.04)}


def test_pins_a_clearance_apart_share_a_site():
    stubs = [Stub("a", 0, 1.70), Stub("b", pins.via2_clearance(), 1.70)]
    assert pins.assign(stubs, TEMPLATE) == {"a": (1.36, 2.04), "b": (1.36, 2.04)}


def test_pins_just_inside_the_clearance_need_sites_of_their_own():
    stubs = [Stub("a", 0, 1.70), Stub("b", pins.via2_clearance() - 0.005, 1.70)]
    spans = pins.assign(stubs, TEMPLATE)
    assert spans["a"] == (1.36, 2.04)
    assert spans["b"] == (1.515, 2.565)


def test_pins_with_no_assignment_are_refused_naming_them():
    # a bit of 1.02 um holds one met3 track inside its spine margin
    short = replace(TEMPLATE, bit_pitch=1.02)
    stubs = [Stub("a", 0, 0.34), Stub("b", PITCH, 0.34), Stub("c", 5.0, 0.34)]
    with pytest.raises(MatchsliceError, match=r"probe: pins a, b cannot each take via2 on a met3 track of its own"):
        pins.assign(stubs, short, "probe")


def test_site_search_stops_at_its_trial_limit(monkeypatch):
    monkeypatch.setattr(pins, "SITE_SEARCH_LIMIT", 3)
    stubs = [Stub(f"n{index}", index * PITCH, 1.70) for index in range(4)]
    with pytest.raises(MatchsliceError, match="gave up after 3 trials"):
        pins.assign(stubs, TEMPLATE)


def test_retargeted_cell_with_four_neighbouring_pins_gives_each_a_site(tmp_path):
    devices = source.read("aoi21", CASES, CASES / "sources").devices
    drawn, _, _ = retarget.build("aoi21", devices, retarget.cell_record("aoi21", CASES), TEMPLATE, tmp_path)
    columns = sorted(round((x1 + x2) / 2, 3) for x1, _, x2, _ in drawn.pins.values())
    assert [round(b - a, 3) for a, b in zip(columns, columns[1:])] == [PITCH] * 3
    stubs = [Stub(net, round((x1 + x2) / 2, 3), drawn.tracks[net]) for net, (x1, _, x2, _) in drawn.pins.items()]
    spans = {net: (y1, y2) for net, (_, y1, _, y2) in drawn.pins.items()}
    assert _own_sites(spans, stubs)


def _imports(path, package):
    import ast

    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = path.parent.relative_to(package.parent).as_posix().replace("/", ".")
                base = f"{parent}.{base}".rstrip(".") if base else parent
            if base == package.name or base.startswith(f"{package.name}."):
                found.add(base)
                found.update(f"{base}.{alias.name}" for alias in node.names)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name.startswith(f"{package.name}."))
    return found


def test_package_modules_import_no_circle():
    package = Path(pins.__file__).parent
    modules = {}
    for path in package.rglob("*.py"):
        name = path.relative_to(package.parent).with_suffix("").as_posix().replace("/", ".")
        modules[name.removesuffix(".__init__")] = path
    graph = {name: {other for other in _imports(path, package) if other in modules and other != name}
             for name, path in modules.items()}

    def reaches(start, goal, seen):
        for other in graph[start] - seen:
            if other == goal or reaches(other, goal, seen | {other}):
                return True
        return False

    circles = sorted(name for name in graph if name != package.name and reaches(name, name, set()))
    assert circles == []
    assert {"matchslice.spec", "matchslice.place"} <= graph["matchslice.spec"] | {"matchslice.spec"}
    assert "matchslice.spec" not in graph["matchslice.place"]
