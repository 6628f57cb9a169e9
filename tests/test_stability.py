"""Stability table tests."""

import os

import pytest

from coorbit import stability

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "stability")


def test_reads_only_the_samples_of_its_row():
    values = stability.read_values(os.path.join(CASES, "values_good.csv"), "read_snm")
    assert values == [436.64, 439.95, 444.82]


def test_summary_known_answer():
    mean, sigma, worst = stability.summary([10.0, 20.0, 30.0], "min")
    assert mean == pytest.approx(20.0)
    assert sigma == pytest.approx(10.0)
    assert worst == 10.0


@pytest.mark.parametrize("values", [[30.0, 10.0, 20.0], [10.0, 30.0, 20.0]])
def test_worst_follows_the_sense_in_both_orders(values):
    assert stability.summary(values, "min")[2] == 10.0
    assert stability.summary(values, "max")[2] == 30.0


def test_garbled_or_missing_values_fail():
    with pytest.raises(stability.StabilityError):
        stability.read_values(os.path.join(CASES, "values_garbled.csv"), "read_snm")
    with pytest.raises(stability.StabilityError):
        stability.read_values(os.path.join(CASES, "missing.csv"), "read_snm")
    with pytest.raises(stability.StabilityError):
        stability.summary([400.0], "min")
