"""The settling finder against records with known answers (tests/cases/settle_*.dat,
written by tests/cases/settle_cases.py, which gives each case's answer)."""

import math
import re
from pathlib import Path

import pytest

from korva import settle

CASES = Path(__file__).parent / "cases"
NS = 1.0  # tolerance, ns: records are sampled every 2 ns and interpolated


def figures(case):
    return settle.figures(CASES / f"{case}.dat")


def test_known_step_up_and_down():
    got = figures("settle_known")
    answer = 50.0 * math.log(150 / 10)  # 135.40 ns
    assert got["up_ns"] == pytest.approx(answer, abs=NS)
    assert got["down_ns"] == pytest.approx(answer, abs=NS)
    assert got["up_step_mv"] == pytest.approx(150.0, abs=0.1)
    assert got["down_step_mv"] == pytest.approx(-150.0, abs=0.1)


def test_unequal_steps_up_then_down_each_measured_on_its_own_edge():
    got = figures("settle_updown")
    assert got["up_ns"] == pytest.approx(40.0 * math.log(150 / 10), abs=NS)
    assert got["down_ns"] == pytest.approx(70.0 * math.log(150 / 10.10), abs=NS)


def test_unequal_steps_down_then_up_each_measured_on_its_own_edge():
    got = figures("settle_downup")
    assert got["down_ns"] == pytest.approx(40.0 * math.log(150 / 10), abs=NS)
    assert got["up_ns"] == pytest.approx(70.0 * math.log(150 / 10.10), abs=NS)


def test_the_last_exit_from_the_band_counts_not_the_first_entry():
    got = figures("settle_reexit")
    assert got["up_ns"] == pytest.approx(345.0, abs=NS)
    assert got["down_ns"] == pytest.approx(50.0 * math.log(150 / 10), abs=NS)


@pytest.mark.parametrize("case, words", [
    ("settle_never", "never settles"),
    ("settle_swapped", "moves the signal -150"),
    ("settle_flat", "moves the signal +0.0"),
    ("settle_two_ups", "2 rising and 1 falling"),
    ("settle_garbled", "line 401"),
])
def test_records_that_give_no_settling_time_fail(case, words):
    with pytest.raises(settle.SettleError, match=re.escape(words)):
        figures(case)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(settle.SettleError, match="no record"):
        settle.figures(tmp_path / "va_settle.dat")


def test_the_command_exits_non_zero_and_prints_no_figure_on_a_failure(tmp_path, capsys):
    assert settle.main([str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out
    assert settle.main([str(CASES), "--file", "settle_never.dat"]) != 0


def test_the_command_prints_the_figures(capsys):
    assert settle.main([str(CASES), "--file", "settle_known.dat"]) == 0
    out = capsys.readouterr().out
    assert "up_ns = 135.3" in out or "up_ns = 135.4" in out
    assert "down_ns = " in out
