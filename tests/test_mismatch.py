"""The mismatch table's statistics and readers (trim/mismatch.py) against
inputs with a known answer (tests/cases/mismatch_*/, written by
tests/cases/mismatch_make_cases.py, which gives each case's answer)."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("trim_mismatch", ROOT / "trim" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

MV = 1e-3  # mV: the known answers are exact to far below this


def table(case):
    return mismatch.corner_table(CASES / case, "tt", count=5)


def test_stats_known_answer():
    # mean 220, sample sigma sqrt(250) = 15.811 (n - 1), mean - 3 sigma 172.566;
    # sigma with n would be 14.142 (mean - 3 sigma 177.574), twice sigma 31.623,
    # a swapped sign 267.434.
    got = mismatch.stats([240.0, 200.0, 230.0, 210.0, 220.0])
    assert got["n"] == 5
    assert got["mean"] == pytest.approx(220.0, abs=MV)
    assert got["sigma"] == pytest.approx(math.sqrt(250.0), abs=MV)
    assert got["mean_3sigma"] == pytest.approx(220.0 - 3 * math.sqrt(250.0), abs=MV)


def test_stats_order_does_not_matter():
    values = [240.0, 200.0, 230.0, 210.0, 220.0]
    assert mismatch.stats(values) == pytest.approx(mismatch.stats(values[::-1]))
    assert mismatch.stats(values) == pytest.approx(mismatch.stats(sorted(values)))


def test_stats_negative_mean_3sigma_kept():
    got = mismatch.stats([10.0, 30.0])  # mean 20, sigma 14.142
    assert got["mean_3sigma"] == pytest.approx(20.0 - 3 * math.sqrt(200.0), abs=MV)
    assert got["mean_3sigma"] < 0


@pytest.mark.parametrize("values", [[], [220.0], [220.0, float("nan")], [220.0, float("inf")], [220.0, "230"]])
def test_stats_refuses_too_few_or_not_numbers(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.stats(values)


def test_stats_refuses_no_spread():
    with pytest.raises(mismatch.MismatchError, match="mismatch acts"):
        mismatch.stats([220.0] * 5)


def test_known_case_each_figure():
    got = table("mismatch_known")
    snm, wm = got["snm_mv"], got["wm_mv"]
    assert snm["n"] == wm["n"] == 5
    assert snm["mean"] == pytest.approx(220.0, abs=MV)
    assert snm["sigma"] == pytest.approx(15.8114, abs=MV)
    assert snm["mean_3sigma"] == pytest.approx(172.5658, abs=MV)
    assert wm["mean"] == pytest.approx(500.0, abs=MV)
    assert wm["sigma"] == pytest.approx(31.6228, abs=MV)
    assert wm["mean_3sigma"] == pytest.approx(405.1317, abs=MV)
    # the figure itself, not the idle level printed beside it (3 mV above)
    assert snm["row"] == "snm_read_3sigma" and snm["limit"] == 40.0
    assert wm["row"] == "write_margin_3sigma" and wm["limit"] == 50.0
    assert snm["code"] == wm["code"] == 6


def test_view_is_the_netlist_signoff_simulated():
    view, digest = table("mismatch_known")["view"]
    assert view == "schematic" and len(digest) == 12
    view, other = table("mismatch_extracted")["view"]
    assert view == "extracted" and other != digest


def test_no_cell_netlist_fails():
    with pytest.raises(mismatch.MismatchError, match="neither"):
        table("mismatch_noview")


@pytest.mark.parametrize("case, words", [
    ("mismatch_missing", "no .*post.log"),
    ("mismatch_garbled", "not a number"),
    ("mismatch_short", "no run of samples 5"),
    ("mismatch_disagree", "signoff's snm_read_3sigma"),
    ("mismatch_swapped", "signoff's snm_read_3sigma"),
    ("mismatch_same", "mismatch acts"),
])
def test_bad_inputs_fail(case, words):
    with pytest.raises(mismatch.MismatchError, match=words):
        table(case)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no runs"):
        mismatch.corner_table(tmp_path / "nothing", "tt", count=5)


def test_more_samples_than_asked_fails():
    with pytest.raises(mismatch.MismatchError, match="beyond"):
        mismatch.corner_table(CASES / "mismatch_known", "tt", count=4)


def test_forced_code_refused(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param trim_sweep_code = -1\n.param trim_table = {process_no == 0 ? 6 : 1/0}\n"
                    ".param process_no=0\n.param trim_sweep_code=3.0\n")
    with pytest.raises(mismatch.MismatchError, match="forces"):
        mismatch.trim_code(deck)


def test_code_of_the_run_process(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param trim_sweep_code = -1\n"
                    ".param trim_table = {process_no == 0 ? 6 : process_no == 1 ? 9 : 1/0}\n"
                    ".param process_no=1\n")
    assert mismatch.trim_code(deck) == 9


def test_cases_are_what_the_script_writes():
    done = subprocess.run([sys.executable, str(CASES / "mismatch_make_cases.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_table_writes_an_unmeasured_figure_as_such():
    stamp = {"command": "signoff sim ...", "started": "2026-01-01T00:00:00+00:00"}
    known = table("mismatch_known")
    tables = {"tt": {"stamp": stamp, "view": known["view"], "snm_mv": known["snm_mv"],
                     "wm_mv": {"fault": "no post.log of sample 3"}}}
    text = mismatch.render(tables)
    assert "| tt | 6 | snm_mv (read SNM) | 5 | 220.0 | 15.81 | 172.6 |" in text
    row = [line for line in text.splitlines() if line.startswith("| tt |") and "wm_mv" in line]
    assert len(row) == 1 and "NOT MEASURED" in row[0] and "405" not in row[0]
    assert "no post.log of sample 3" in text
