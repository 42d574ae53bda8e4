"""Tests of trim/sweep.py's check that its two benches ran at one Va."""

import pytest

from trim import sweep


@pytest.mark.parametrize("a, b", [(751.68, 751.66), (751.66, 751.68), (800.0, 800.7), (800.7, 800.0)])
def test_one_operating_point_agrees_in_both_orders(a, b):
    assert sweep.same_va(a, b)


@pytest.mark.parametrize("a, b", [(751.68, 761.68), (761.68, 751.68), (800.0, 801.0), (801.0, 800.0)])
def test_another_code_or_a_point_off_by_a_millivolt_does_not(a, b):
    # one code (10 mV) apart, or further apart than the looser run's tolerance
    assert not sweep.same_va(a, b)
