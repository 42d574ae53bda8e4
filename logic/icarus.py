"""The sequencer's logic benches in Icarus: logic_bench and logic_reset.

    python3 logic/icarus.py bench [--rtl rtl/korva_seq.sv] [--out DIR]
    python3 logic/icarus.py reset [--rtl rtl/korva_seq.sv] [--out DIR]

bench: tests/rtl/tb_korva_seq.sv, the self-check against the phase table and
the architecture's pairs. reset: tests/rtl/tb_korva_seq_reset.sv, outputs
after reset. Each compiles its test bench with the RTL and the kit's
sg13g2_stdcell Verilog models (the RTL instantiates kit cells), runs it, and
prints its figures as "name = number" lines for signoff's command benches.

It exits non-zero where the bench could not judge: a missing tool or file,
a compile or run error, a time-out, a figure line missing, doubled or not a
number, or a run that checked nothing (no checks, accesses, writes, resets
or samples). Failed checks and unknown outputs are figures, not errors: the
bench ran, and signoff judges them against the rows.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_V = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
         / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog")
TIMEOUT_S = 600

BENCHES = {
    "bench": {
        "tb": "tests/rtl/tb_korva_seq.sv",
        "figures": ("checks", "failures", "pair_checks", "pair_failures",
                    "accesses", "writes", "resets"),
        # a run without these checked nothing worth a pass
        "nonzero": ("checks", "pair_checks", "accesses", "writes", "resets"),
    },
    "reset": {
        "tb": "tests/rtl/tb_korva_seq_reset.sv",
        "figures": ("unknown_outputs", "samples", "outputs"),
        "nonzero": ("samples", "outputs"),
    },
}


class BenchError(Exception):
    """The bench could not judge the design."""


def parse(text, keys):
    """Figures 'key = N' of a bench's output, each exactly once, as ints."""
    figures = {}
    for key in keys:
        lines = re.findall(rf"^{key} = (.*)$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"the bench printed {len(lines)} lines '{key} = N', not one")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"'{key} = {value}' is not a count")
        figures[key] = int(value)
    return figures


def judge(kind, figures):
    """Raise where the run checked nothing or its counts disagree."""
    for key in BENCHES[kind]["nonzero"]:
        if figures[key] == 0:
            raise BenchError(f"{key} = 0: the bench checked nothing of that kind")
    if kind == "bench":
        if figures["failures"] > figures["checks"]:
            raise BenchError("more failures than checks")
        if (figures["pair_checks"] > figures["checks"]
                or figures["pair_failures"] > figures["failures"]
                or figures["pair_failures"] > figures["pair_checks"]):
            raise BenchError("the pair counts exceed the totals")
    if kind == "reset" and figures["unknown_outputs"] > figures["outputs"]:
        raise BenchError("more unknown outputs than outputs")


def run(kind, rtl, out):
    """Compile and run one bench; return its figures and its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    tb = ROOT / BENCHES[kind]["tb"]
    sources = [tb, Path(rtl), KIT_V / "sg13g2_stdcell.v", KIT_V / "sg13g2_udp.v"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing {source}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / f"{kind}.vvp"
    try:
        comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
        (out / f"{kind}.compile.log").write_text(comp.stdout + comp.stderr)
        if comp.returncode != 0:
            raise BenchError(f"iverilog failed (see {out / (kind + '.compile.log')})")
        sim = subprocess.run(["vvp", "-n", str(vvp)],
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"time-out after {TIMEOUT_S} s")
    (out / f"{kind}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited {sim.returncode} (see {out / (kind + '.log')})")
    figures = parse(sim.stdout, BENCHES[kind]["figures"])
    judge(kind, figures)
    return figures, sim.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("kind", choices=sorted(BENCHES))
    ap.add_argument("--rtl", default="rtl/korva_seq.sv")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic/icarus"))
    args = ap.parse_args(argv)
    try:
        figures, text = run(args.kind, args.rtl, args.out)
    except BenchError as err:
        print(f"logic_{args.kind}: {err}", file=sys.stderr)
        return 1
    # The bench's own notes on what failed (its first mismatches), then the figures.
    for line in text.splitlines():
        if line.startswith(("MISMATCH", "PAIR", "UNKNOWN")):
            print(line)
    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
