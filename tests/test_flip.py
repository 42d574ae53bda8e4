"""The flip finder against cell models with a known flip point (tests/cases/flip_*/,
written by tests/cases/flip_make_cases.py, which gives each case's answer)."""

import subprocess
import sys
from pathlib import Path

import pytest

from korva import flip

CASES = Path(__file__).parent / "cases"
MV = 5.0  # tolerance, mV: one sample of the ramp is about 4 mV


def figures(case):
    return flip.figures(CASES / case)


def test_known_flips_each_side_each_level():
    got = figures("flip_known")
    assert got["wm_idle_q0_mv"] == pytest.approx(300.0, abs=MV)
    assert got["wm_idle_q1_mv"] == pytest.approx(350.0, abs=MV)
    assert got["wm_busy_q0_mv"] == pytest.approx(270.0, abs=MV)
    assert got["wm_busy_q1_mv"] == pytest.approx(250.0, abs=MV)
    assert got["va_mv"] == pytest.approx(820.0, abs=1e-6)


def test_worse_side_and_worse_level_in_either_order():
    # idle: the Q = 0 side is worse; busy: the Q = 1 side is.
    got = figures("flip_known")
    assert got["wm_idle_mv"] == pytest.approx(300.0, abs=MV)
    assert got["wm_busy_mv"] == pytest.approx(250.0, abs=MV)
    assert got["wm_mv"] == pytest.approx(250.0, abs=MV)
    swapped = figures("flip_levels_swapped")
    assert swapped["wm_idle_mv"] == pytest.approx(250.0, abs=MV)
    assert swapped["wm_busy_mv"] == pytest.approx(300.0, abs=MV)
    assert swapped["wm_mv"] == pytest.approx(250.0, abs=MV)


def test_a_cell_that_falls_with_the_bitline_at_the_level_has_the_level_as_margin():
    got = figures("flip_at_level")
    assert got["wm_idle_q0_mv"] == pytest.approx(820.0, abs=0.5)
    assert got["wm_idle_q1_mv"] == pytest.approx(400.0, abs=MV)


def test_a_cell_that_flips_back_as_bl_returns_has_the_level_as_its_q1_margin():
    got = figures("flip_back_on_release")
    assert got["wm_idle_q0_mv"] == pytest.approx(300.0, abs=MV)
    assert got["wm_idle_q1_mv"] == pytest.approx(820.0, abs=0.5)


@pytest.mark.parametrize("case, says", [
    ("flip_never", "never flips to Q = 0"),
    ("flip_never_back", "never flips back"),
    ("flip_half", "never flips to Q = 0"),
    ("flip_new_state", "old state"),
    ("flip_vrow_moved", "vrow moved"),
    ("flip_high_moved", "high bitline, moved"),
    ("flip_garbled", "not numbers"),
    ("flip_missing", "no table"),
])
def test_no_flip_or_bad_input_fails(case, says):
    with pytest.raises(flip.FlipError, match=says):
        figures(case)


@pytest.mark.parametrize("case", ["flip_never", "flip_never_back", "flip_garbled", "flip_missing"])
def test_failure_exits_non_zero_and_prints_no_figure(case, capsys):
    assert flip.main([str(CASES / case)]) != 0
    assert "wm_mv" not in capsys.readouterr().out


def test_good_input_prints_one_wm_mv(capsys):
    assert flip.main([str(CASES / "flip_known")]) == 0
    assert capsys.readouterr().out.count("wm_mv =") == 1


def test_cases_are_what_their_generator_writes():
    done = subprocess.run([sys.executable, str(CASES / "flip_make_cases.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
