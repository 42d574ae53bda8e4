"""Tests of trim/sweep.py's check that its two benches ran at one Va."""

import pytest

from trim import sweep


@pytest.mark.parametrize("a, b", [(751.680, 751.675), (751.675, 751.680), (800.0, 800.0)])
def test_one_operating_point_agrees_in_both_orders(a, b):
    assert sweep.same_va(a, b)


@pytest.mark.parametrize("a, b", [(751.68, 751.66), (751.66, 751.68), (751.68, 761.68), (761.68, 751.68)])
def test_runs_0_02_mv_or_a_code_apart_do_not(a, b):
    # 0.02 mV apart (ss, code 1, on the design of 2026-12-26: doc/failures.md, entry 54)
    # or one code (10 mV) apart
    assert not sweep.same_va(a, b)
