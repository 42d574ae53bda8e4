"""logic/icarus.py: the logic_bench and logic_reset command benches.

On the RTL both benches pass: no failed check of the phase table or of the
architecture's pairs, and no unknown output after reset. Each must catch a
planted bug applied to a copy of the RTL: the logic fault
(tests/faults/logic_wl_pre_overlap.patch, the precharge back on under a
write's wordline) fails logic_bench, and a flop left without reset
(tests/rtl/bug_din_no_reset.patch, bug_sae_no_reset.patch) gives unknown
outputs. The reset test must also pass on Yosys's gate netlist
(build/seq/korva_seq.v, from make seq). The parser takes each figure
exactly once, and a run that checked nothing fails.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "logic"))
import icarus  # noqa: E402


def patched(patch, tmp_path):
    """A copy of the RTL with a planted bug applied (patch -p1)."""
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "korva_seq.sv", copy / "rtl" / "korva_seq.sv")
    with open(ROOT / patch) as f:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=f, cwd=copy, check=True)
    return copy / "rtl" / "korva_seq.sv"


# ---- the benches on the RTL and on planted bugs ------------------------------

def test_bench_passes_on_rtl(tmp_path):
    fig, _ = icarus.run("bench", ROOT / "rtl" / "korva_seq.sv", tmp_path)
    assert fig["failures"] == 0 and fig["pair_failures"] == 0
    # Long enough to mean something: both kinds of access, every reset.
    assert fig["checks"] >= 50000 and fig["pair_checks"] >= 20000
    assert fig["accesses"] >= 300
    assert 100 <= fig["writes"] <= fig["accesses"] - 100
    assert fig["resets"] == 8


def test_bench_catches_the_logic_fault(tmp_path):
    rtl = patched("tests/faults/logic_wl_pre_overlap.patch", tmp_path)
    fig, text = icarus.run("bench", rtl, tmp_path)
    assert fig["failures"] > 0
    # The overlap itself: the precharge on while a write's wordline is high.
    assert fig["pair_failures"] > 0
    assert "PAIR WL low before PRE_N falls" in text
    assert "PAIR level: WL never with precharge" in text


def test_reset_passes_on_rtl(tmp_path):
    fig, _ = icarus.run("reset", ROOT / "rtl" / "korva_seq.sv", tmp_path)
    assert fig == {"unknown_outputs": 0, "samples": 47, "outputs": 26}


def test_reset_passes_on_gate_netlist(tmp_path):
    fig, _ = icarus.run("reset", ROOT / "build" / "seq" / "korva_seq.v", tmp_path)
    assert fig["unknown_outputs"] == 0


def test_reset_counts_data_flops_without_reset(tmp_path):
    rtl = patched("tests/rtl/bug_din_no_reset.patch", tmp_path)
    fig, text = icarus.run("reset", rtl, tmp_path)
    assert fig["unknown_outputs"] == 16          # D[15:0], until the first write
    assert "UNKNOWN D[0] is x" in text


def test_reset_counts_a_control_set_only_by_the_clock(tmp_path):
    rtl = patched("tests/rtl/bug_sae_no_reset.patch", tmp_path)
    fig, text = icarus.run("reset", rtl, tmp_path)
    assert fig["unknown_outputs"] == 1           # SAE, while the clock is stopped
    assert "UNKNOWN SAE is x" in text and "clock stopped" in text


# ---- the command: exit codes and printed figures ------------------------------

def test_command_prints_failures_and_exits_zero_when_the_bench_ran(tmp_path, capsys):
    rtl = patched("tests/faults/logic_wl_pre_overlap.patch", tmp_path)
    assert icarus.main(["bench", "--rtl", str(rtl), "--out", str(tmp_path / "run")]) == 0
    out = capsys.readouterr().out
    failures = [line for line in out.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1 and int(failures[0].split("=")[1]) > 0


def test_command_fails_when_the_rtl_is_missing(tmp_path, capsys):
    assert icarus.main(["reset", "--rtl", str(tmp_path / "none.sv"),
                        "--out", str(tmp_path / "run")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_fails_when_the_rtl_does_not_compile(tmp_path):
    bad = tmp_path / "korva_seq.sv"
    bad.write_text("module korva_seq (input logic CLK; endmodule\n")
    assert icarus.main(["bench", "--rtl", str(bad), "--out", str(tmp_path / "run")]) == 1


# ---- parsing and judging --------------------------------------------------------

BENCH_TEXT = ("MISMATCH WL_EN cycle 5 half 1 (phase 3, write): got 1 want 0\n"
              "checks = 120\nfailures = 3\npair_checks = 40\npair_failures = 2\n"
              "accesses = 9\nwrites = 4\nresets = 1\n")


def test_parse_known_answer():
    fig = icarus.parse(BENCH_TEXT, icarus.BENCHES["bench"]["figures"])
    assert fig == {"checks": 120, "failures": 3, "pair_checks": 40, "pair_failures": 2,
                   "accesses": 9, "writes": 4, "resets": 1}
    icarus.judge("bench", fig)


@pytest.mark.parametrize("text", [
    BENCH_TEXT.replace("failures = 3\n", ""),                 # missing
    BENCH_TEXT + "failures = 0\n",                            # doubled
    BENCH_TEXT.replace("failures = 3", "failures = x"),       # garbled
    BENCH_TEXT.replace("failures = 3", "failures = -3"),      # not a count
    BENCH_TEXT.replace("checks = 120", "checks = 1.2e2"),     # not a count
    "",                                                       # nothing at all
])
def test_parse_rejects_missing_doubled_and_garbled_lines(text):
    with pytest.raises(icarus.BenchError):
        icarus.parse(text, icarus.BENCHES["bench"]["figures"])


@pytest.mark.parametrize("key", ["checks", "pair_checks", "accesses", "writes", "resets"])
def test_judge_fails_a_run_that_checked_nothing(key):
    fig = icarus.parse(BENCH_TEXT, icarus.BENCHES["bench"]["figures"])
    fig[key] = 0
    with pytest.raises(icarus.BenchError):
        icarus.judge("bench", fig)


def test_judge_fails_inconsistent_counts():
    fig = icarus.parse(BENCH_TEXT, icarus.BENCHES["bench"]["figures"])
    with pytest.raises(icarus.BenchError):
        icarus.judge("bench", dict(fig, failures=121))
    with pytest.raises(icarus.BenchError):
        icarus.judge("bench", dict(fig, pair_failures=4))
    with pytest.raises(icarus.BenchError):
        icarus.judge("reset", {"unknown_outputs": 27, "samples": 47, "outputs": 26})
    with pytest.raises(icarus.BenchError):
        icarus.judge("reset", {"unknown_outputs": 0, "samples": 0, "outputs": 26})
