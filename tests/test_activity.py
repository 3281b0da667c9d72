from pathlib import Path

import numpy as np
import pytest

from suturerail import activity
from suturerail.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# ACTIVITY FACTOR

def test_known_trace_gives_each_unit_its_share():
    # Unit 0 on in every period, unit 1 in two of four, unit 17 in one; unit 17 is written first.
    factors = activity.activity(activity.read_trace(CASES / "activity_good.txt"))
    expected = np.zeros(18)
    expected[[0, 1, 17]] = [1.0, 0.5, 0.25]
    assert factors == pytest.approx(expected)


def test_thermometer_codes_give_a_staircase():
    codes = [0, 1, 2, 3]
    ons = np.array([[unit < code for unit in range(18)] for code in codes])
    factors = activity.activity(ons)
    assert factors[:4] == pytest.approx([0.75, 0.5, 0.25, 0.0])
    assert factors[4:] == pytest.approx(np.zeros(14))


def test_round_trip_through_a_text_trace(tmp_path):
    ons = np.random.default_rng(3).integers(0, 2, size=(50, 18))
    activity.write_trace(tmp_path / "trace.txt", ons)
    assert np.array_equal(activity.read_trace(tmp_path / "trace.txt"), ons)


def test_activity_rejects_a_value_that_is_not_a_bit():
    ons = np.zeros((4, 18))
    ons[2, 5] = 2
    with pytest.raises(MeasureError):
        activity.activity(ons)
    with pytest.raises(MeasureError):
        activity.activity(np.zeros((4, 17)))
    with pytest.raises(MeasureError):
        activity.activity(np.zeros((0, 18)))


# BALANCE

def test_balance_of_equal_units_is_zero():
    assert activity.balance_pct(np.full(18, 0.4)) == pytest.approx(0.0, abs=1e-9)


def test_balance_of_the_known_trace():
    factors = activity.activity(activity.read_trace(CASES / "activity_good.txt"))
    mean = 1.75 / 18
    assert activity.balance_pct(factors) == pytest.approx((1.0 - mean) / mean * 100)


@pytest.mark.parametrize("low, high, worst", [
    (0.2, 0.6, "low"),   # 0.2 lies further from the mean than 0.6
    (0.4, 0.8, "high"),  # 0.8 lies further from the mean than 0.4
])
def test_balance_picks_the_worst_unit_in_either_order(low, high, worst):
    for first, second in ((low, high), (high, low)):
        factors = np.full(18, 0.5)
        factors[3], factors[11] = first, second
        mean = factors.mean()
        deviation = mean - low if worst == "low" else high - mean
        assert activity.balance_pct(factors) == pytest.approx(deviation / mean * 100)


def test_balance_fails_when_no_unit_was_on():
    with pytest.raises(MeasureError):
        activity.balance_pct(np.zeros(18))
    with pytest.raises(MeasureError):
        activity.balance_pct(np.full(17, 0.5))


# BAD TRACES

@pytest.mark.parametrize("name", ["activity_missing.txt", "activity_empty.txt",
                                  "activity_short_line.txt", "activity_garbled.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(MeasureError):
        activity.read_trace(CASES / name)
