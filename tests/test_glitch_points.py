import importlib.util
import json

import pytest

from matchslice import ROOT, MatchsliceError
from matchslice.characterize import config
from matchslice.characterize.edges import grid

spec = importlib.util.spec_from_file_location("glitch_points", ROOT / "benches" / "psglitch" / "points.py")
points = importlib.util.module_from_spec(spec)
spec.loader.exec_module(points)

SETTINGS = config.read_settings()


def entry(slew_index, searches, reset=0.3e-9):
    return {"slew_index": slew_index, "load_index": 4, "reference": 2e-9, "reset": reset, "held": {"S": 1, "A0": 0},
            "width": 0.7e-9, "searches": searches}


def search(slew_index, width, load_index=4, held=None):
    return {"slew_index": slew_index, "load_index": load_index, "width": width, "held": held or {"S": 1, "A0": 0}}


RECORD = {"glitch": {"A1": {
    "high": entry(2, [search(0, 0.69e-9), search(1, None), search(2, 0.7e-9), search(0, 0.72e-9, load_index=3),
                      search(1, 0.73e-9, held={"S": 0, "A0": 1})]),
    "low": entry(0, [search(0, 0.68e-9), search(1, 0.67e-9), search(3, None)]),
}}}


def test_searched_slews_at_the_values_load_and_side_state_for_either_polarity():
    assert points.searched_slews(RECORD, "A1", SETTINGS) == [0, 1, 2]


@pytest.mark.parametrize("record", [{}, {"glitch": {"A1": {"high": entry(2, [])}}},
                                    {"glitch": {"A1": {"high": entry(2, []), "low": entry(0, [])}}},
                                    {"glitch": {"A1": {"high": entry(2, [search(7, 0.7e-9)]), "low": entry(0, [])}}}])
def test_a_record_without_usable_searches_fails(record):
    with pytest.raises(MatchsliceError, match="glitch points"):
        points.searched_slews(record, "A1", SETTINGS)


def test_moved_sizes_the_reference_for_the_new_slew_and_leaves_the_record_alone():
    before = json.dumps(RECORD)
    found = points.moved(RECORD, "A1", 3, SETTINGS)
    assert json.dumps(RECORD) == before
    point = next(point for point in grid(SETTINGS) if (point.slew_index, point.load_index) == (3, 4))
    for kind in ("high", "low"):
        moved = found["glitch"]["A1"][kind]
        assert moved["slew_index"] == 3
        assert moved["reference"] == pytest.approx(5 * 0.3e-9 + point.ramp)
        assert moved["held"] == RECORD["glitch"]["A1"][kind]["held"] and moved["reset"] == 0.3e-9
