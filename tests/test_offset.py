import math
from pathlib import Path

import pytest

from tisko import offset


def test_statistics_by_numbers():
    found = offset.statistics([1.0, 2.0, 3.0, 6.0])
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx(math.sqrt(14 / 3))
    assert found["bound"] == pytest.approx(3.0 + 3 * math.sqrt(14 / 3))


def test_statistics_bound_takes_the_sign_of_the_mean():
    assert offset.statistics([-3.0, -1.0])["bound"] == pytest.approx(2.0 + 3 * math.sqrt(2))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, None]])
def test_statistics_refuse_too_few_or_garbled(values):
    with pytest.raises(ValueError):
        offset.statistics(values)


def point(current, bound, ok=True):
    return {"current_ua": current, "bound_mv": bound, "ok": ok}


@pytest.mark.parametrize("order", [1, -1])
def test_pick_least_current_that_meets(order):
    points = [point(6.0, 4.6), point(10.0, 4.4), point(15.0, 3.0), point(25.0, 2.0)][::order]
    assert offset.pick(points)["current_ua"] == 10.0


@pytest.mark.parametrize("order", [1, -1])
def test_pick_smaller_bound_of_one_current(order):
    points = [point(10.0, 4.0), point(10.0, 3.5)][::order]
    assert offset.pick(points)["bound_mv"] == 3.5


@pytest.mark.parametrize("bound, meets", [(4.49, True), (4.5, True), (4.51, False)])
def test_pick_at_the_limit(bound, meets):
    points = [point(6.0, bound), point(20.0, 1.0)]
    assert (offset.pick(points)["current_ua"] == 6.0) is meets


def test_pick_skips_a_point_whose_other_rows_fail():
    assert offset.pick([point(6.0, 2.0, ok=False), point(10.0, 3.0)])["current_ua"] == 10.0


@pytest.mark.parametrize("order", [1, -1])
def test_pick_refuses_when_none_meets(order):
    points = [point(6.0, 7.0), point(25.0, 4.8), point(10.0, 3.0, ok=False)][::order]
    with pytest.raises(ValueError, match=r"no point meets .* least bound is 3 mV at 10 uA \(its other rows fail\)"):
        offset.pick(points)


def test_pick_refuses_no_points():
    with pytest.raises(ValueError, match="no points"):
        offset.pick([])


def test_statistics_agree_with_the_sign_off_figure():
    path = Path(__file__).parent / "fixtures" / "signoff_offsets.txt"
    offsets = [float(line) for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(offsets) == 40
    found = offset.statistics(offsets)
    assert found["mean"] - 3 * found["sigma"] == pytest.approx(-2.5877, abs=1e-4)
    assert found["mean"] + 3 * found["sigma"] == pytest.approx(2.8386, abs=1e-4)


@pytest.mark.parametrize("first, seeds", [(1, [1, 2, 3]), (101, [101, 102, 103])])
def test_samples_run_the_seeds_from_the_first(monkeypatch, first, seeds):
    monkeypatch.setattr(offset, "sample", lambda netlists, seed, params: {"offset_mv": float(seed)})
    assert offset.samples("netlists", 3, workers=1, first=first) == seeds


@pytest.mark.parametrize("first", [0, -1, 1.0, True])
def test_samples_refuse_a_first_seed_below_one(first):
    with pytest.raises(ValueError, match="first seed"):
        offset.samples("netlists", 3, workers=1, first=first)
