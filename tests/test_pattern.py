"""The pattern checker against tables with a known answer (tests/cases/pattern_*.dat,
written by tests/cases/gen_pattern_cases.py: writes of words 5 and 10, reads of both)."""

import shutil
from pathlib import Path

import pytest

from korva import pattern

CASES = Path(__file__).parent / "cases"


def figures(case):
    return pattern.check(pattern.read_table(CASES / f"pattern_{case}.dat"))


def test_good_run_counts_every_bit_and_no_error():
    got = figures("good")
    assert (got["errors"], got["bits_checked"], got["reads"], got["writes"]) == (0, 32, 2, 2)
    assert (got["wl_errors"], got["vrow_errors"]) == (0, 0)
    assert got["period_ns"] == pytest.approx(5.0)


def test_one_flipped_bit_is_one_error():
    got = figures("flipped_bit")
    assert (got["errors"], got["bits_checked"]) == (1, 32)


def test_data_that_turns_after_mid_p4_is_wrong():
    # The first read follows reset's all-zero DOUT (8 ones of word 5 wrong);
    # word 10 is the inverse of word 5, so all 16 of its bits are wrong.
    assert figures("late_dout")["errors"] == 24


def test_a_second_wordline_is_one_wl_error():
    got = figures("two_rows")
    assert (got["wl_errors"], got["errors"]) == (1, 0)


def test_a_read_row_left_on_va_is_one_vrow_error():
    got = figures("row_on_va")
    assert (got["vrow_errors"], got["errors"]) == (1, 0)


def test_a_read_row_boosted_late_is_one_vrow_error():
    got = figures("late_header")
    assert (got["vrow_errors"], got["errors"]) == (1, 0)


def test_a_weak_read_header_is_one_vrow_error():
    assert figures("weak_header")["vrow_errors"] == 1


def test_a_write_row_off_va_while_open_is_one_vrow_error():
    assert figures("write_row_sags")["vrow_errors"] == 1


def test_coupling_while_the_wordline_opens_is_not_a_row_error():
    assert figures("edge_coupling")["vrow_errors"] == 0


def test_no_access_starts_in_reset():
    got = figures("req_in_reset")
    assert (got["reads"], got["writes"], got["errors"]) == (2, 2, 0)


@pytest.mark.parametrize("case", ["not_checkerboard", "unwritten_read", "garbled", "missing_column"])
def test_a_table_that_cannot_show_the_pattern_fails(case):
    with pytest.raises(pattern.PatternError):
        figures(case)


def test_missing_table_fails_with_nonzero_exit(tmp_path):
    assert pattern.main([str(tmp_path)]) == 1


def test_command_prints_the_figures(tmp_path, capsys):
    shutil.copy(CASES / "pattern_flipped_bit.dat", tmp_path / "pattern.dat")
    assert pattern.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "errors = 1\n" in out and "bits_checked = 32\n" in out
