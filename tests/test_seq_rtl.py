"""The sequencer's RTL against the phase table, in Icarus.

tests/rtl/tb_korva_seq.sv drives rtl/korva_seq.sv with a fixed-seed stream
of reads, writes, back-to-back accesses, idle gaps and a reset in mid-access,
and compares every output with a model of the phase table in the middle of
each half clock period. The self-check must pass on the RTL and on Yosys's
gate netlist of it (build/seq/korva_seq.v, from make seq, with the kit's
cell models, zero delay), and must catch the planted bugs in
tests/rtl/*.patch, each applied to a copy of the RTL.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl" / "tb_korva_seq.sv"
KIT_V = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
         / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog")
FIGURES = ("checks", "failures", "accesses", "writes")


def parse(text):
    """The self-check's figures; each must be printed exactly once."""
    figures = {}
    for key in FIGURES:
        found = re.findall(rf"^{key} = (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"self-check output has {len(found)} lines '{key} = N'")
        figures[key] = int(found[0])
    return figures


def selfcheck(rtl, workdir):
    """Compile the bench with rtl and the kit's cell models; run it."""
    vvp = Path(workdir) / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp), str(BENCH), str(rtl),
         str(KIT_V / "sg13g2_stdcell.v"), str(KIT_V / "sg13g2_udp.v")],
        check=True, capture_output=True, text=True, timeout=300)
    run = subprocess.run(["vvp", "-n", str(vvp)], check=True,
                         capture_output=True, text=True, timeout=300)
    return parse(run.stdout)


def planted(patch, tmp_path):
    """A copy of the RTL with a planted bug applied."""
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "korva_seq.sv", copy / "rtl" / "korva_seq.sv")
    with open(ROOT / "tests" / "rtl" / patch) as f:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=f, cwd=copy, check=True)
    return copy / "rtl" / "korva_seq.sv"


def test_rtl_meets_phase_table(tmp_path):
    fig = selfcheck(ROOT / "rtl" / "korva_seq.sv", tmp_path)
    assert fig["failures"] == 0
    # The run is long enough to mean something: many accesses of both kinds.
    assert fig["checks"] >= 30000
    assert fig["accesses"] >= 300
    assert 100 <= fig["writes"] <= fig["accesses"] - 100


def test_gate_netlist_meets_phase_table(tmp_path):
    fig = selfcheck(ROOT / "build" / "seq" / "korva_seq.v", tmp_path)
    assert fig["failures"] == 0
    assert fig["checks"] >= 30000


@pytest.mark.parametrize("patch", ["bug_read_wl_long.patch",
                                   "bug_falling_on_rising.patch"])
def test_selfcheck_catches_planted_bug(patch, tmp_path):
    fig = selfcheck(planted(patch, tmp_path), tmp_path)
    assert fig["failures"] > 0


def test_parse_rejects_missing_and_doubled_lines():
    good = "checks = 10\nfailures = 0\naccesses = 3\nwrites = 1\n"
    assert parse(good) == {"checks": 10, "failures": 0, "accesses": 3, "writes": 1}
    with pytest.raises(ValueError):
        parse("checks = 10\nfailures = 0\naccesses = 3\n")
    with pytest.raises(ValueError):
        parse(good + "failures = 0\n")
    with pytest.raises(ValueError):
        parse(good.replace("failures = 0", "failures = x"))
