"""korva_seq through the kit's stock OpenROAD flow: logic_flow.

    python3 flow/flow.py [--out DIR]

Runs OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) on
rtl/korva_seq.sv with flow/config.mk and flow/korva_seq.sdc (200 MHz),
from synthesis to the final routed design, in DIR (default $SIGNOFF_DIR,
else build/logic/flow; DIR's own flow folders are emptied first). Then
flow/sta.tcl times the routed design with its extracted parasitics at the
slow and fast corners (5% derate). Prints, as "name = number" lines:

    route_violations   detailed routing's violations plus open signal nets
    drc_violations     detailed routing's violations (its final report)
    unrouted_nets      signal nets with two or more pins and no wire
    setup_slack_ns     worst setup slack (and recovery, gating) of the two corners
    hold_slack_ns      worst hold slack (and removal, gating) of the two corners
    setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
    slew_violations, cap_violations   pins over their Liberty limits (either corner)
    cells              placed cells other than fill
    flow_minutes       wall time of the flow and the timing run

It exits non-zero where the flow could not judge: a missing tool or file, a
failed step, a time-out, a report missing or not as expected.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600
STA_KEYS = ("setup_slow", "hold_slow", "setup_fast", "hold_fast", "slew_violations",
            "cap_violations", "unrouted_nets", "kept_cells", "cells")
# The RTL's own kit cells (clock gates, delay cells, drivers), each kept by the flow.
KEPT_CELLS = 10
# A slack this large means that no path was timed.
NO_PATH_NS = 1.0e6


class FlowError(Exception):
    """The flow or its reports could not give a figure."""


def parse_sta(text):
    """The 'korva_sta NAME VALUE' lines of flow/sta.tcl, each exactly once."""
    values = {}
    for key in STA_KEYS:
        found = re.findall(rf"^korva_sta {key} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the timing run printed {len(found)} lines 'korva_sta {key}', not one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"'korva_sta {key} {found[0]}' is not a number")
        if value != value:
            raise FlowError(f"'korva_sta {key}' is not a number (nan)")
        if key.startswith(("setup", "hold")) and abs(value) >= NO_PATH_NS:
            raise FlowError(f"{key} slack {found[0]}: no constrained path was timed")
        if not key.startswith(("setup", "hold")):
            if value != int(value) or value < 0:
                raise FlowError(f"'korva_sta {key} {found[0]}' is not a count")
            value = int(value)
        values[key] = value
    if values["cells"] == 0:
        raise FlowError("the routed design has no cells")
    if values["kept_cells"] != KEPT_CELLS:
        raise FlowError(f"{values['kept_cells']} of the RTL's {KEPT_CELLS} kit cells are in the "
                        "routed design as the RTL has them")
    return values


def count_drc(report):
    """Violations in detailed routing's final report (-output_drc): each is
    a 'violation type:' line, a 'srcs:' line and a 'bbox = ... on Layer'
    line; an empty report is none. Other text is not a report."""
    if not report.strip():
        return 0
    count = len(re.findall(r"^\s*violation type: \S", report, re.M))
    boxes = len(re.findall(r"^\s*bbox = \(.*\) on Layer \S", report, re.M))
    if count == 0 or boxes != count:
        raise FlowError(f"the routing report is not as expected: {count} 'violation type:' "
                        f"lines, {boxes} 'bbox = ... on Layer' lines")
    return count


def final_drc_count(log):
    """Detailed routing's own last count in its log ('Number of violations = N')."""
    found = re.findall(r"Number of violations = (\d+)", log)
    if not found:
        raise FlowError("the routing log has no 'Number of violations = N'")
    return int(found[-1])


def figures(sta, drc, drc_logged):
    """The bench's figures: each slack is the worse of the two corners."""
    if drc != drc_logged:
        raise FlowError(f"the routing report lists {drc} violations, its log {drc_logged}")
    return {
        "route_violations": drc + sta["unrouted_nets"],
        "drc_violations": drc,
        "unrouted_nets": sta["unrouted_nets"],
        "setup_slack_ns": min(sta["setup_slow"], sta["setup_fast"]),
        "hold_slack_ns": min(sta["hold_slow"], sta["hold_fast"]),
        "setup_slack_slow_ns": sta["setup_slow"],
        "setup_slack_fast_ns": sta["setup_fast"],
        "hold_slack_slow_ns": sta["hold_slow"],
        "hold_slack_fast_ns": sta["hold_fast"],
        "slew_violations": sta["slew_violations"],
        "cap_violations": sta["cap_violations"],
        "cells": sta["cells"],
    }


def run_logged(cmd, log, env, timeout, cwd):
    """Run cmd with its output in log; raise on a failure or a time-out."""
    with open(log, "w") as f:
        try:
            proc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env,
                                  cwd=cwd, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{cmd[0]} timed out after {timeout} s (see {log})")
    if proc.returncode != 0:
        raise FlowError(f"{' '.join(cmd[:3])} ... exited {proc.returncode} (see {log})")


def run(out):
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow (no Makefile there)")
    flow_home = Path(flow_home)
    platform = flow_home / "platforms" / PLATFORM
    slow_lib = platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
    fast_lib = platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"
    for path in (platform / "config.mk", slow_lib, fast_lib, ROOT / "rtl" / "korva_seq.sv",
                 ROOT / "flow" / "config.mk", ROOT / "flow" / "korva_seq.sdc",
                 ROOT / "flow" / "sta.tcl", Path("/opt/signoff/sdc.tcl")):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    work = Path(out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / sub, ignore_errors=True)
    env = dict(os.environ, TMPDIR="/tmp", KORVA_ROOT=str(ROOT), WORK_HOME=str(work),
               DESIGN_CONFIG=str(ROOT / "flow" / "config.mk"), NUM_CORES="1")
    run_logged(["make", "-C", str(flow_home), f"DESIGN_CONFIG={env['DESIGN_CONFIG']}",
                f"WORK_HOME={work}", f"KORVA_ROOT={ROOT}", "NUM_CORES=1", "finish"],
               work / "flow.log", env, FLOW_TIMEOUT_S, work)

    tail = Path(PLATFORM) / "korva_seq" / "base"
    results = work / "results" / tail
    drc_report = work / "reports" / tail / "5_route_drc.rpt"
    route_log = work / "logs" / tail / "5_2_route.log"
    for path in (results / "6_final.odb", results / "6_final.spef", drc_report, route_log):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    sta_env = dict(env, RESULTS=str(results), SDC=str(ROOT / "flow" / "korva_seq.sdc"),
                   SLOW_LIB=str(slow_lib), FAST_LIB=str(fast_lib))
    run_logged(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow" / "sta.tcl")],
               work / "sta.log", sta_env, STA_TIMEOUT_S, work)

    sta = parse_sta((work / "sta.log").read_text())
    result = figures(sta, count_drc(drc_report.read_text()),
                     final_drc_count(route_log.read_text()))
    result["flow_minutes"] = round((time.monotonic() - start) / 60.0, 1)
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic/flow"))
    args = ap.parse_args(argv)
    try:
        result = run(args.out)
    except FlowError as err:
        print(f"logic_flow: {err}", file=sys.stderr)
        return 1
    for key, value in result.items():
        if key == "flow_minutes":
            print(f"{key} = {value:.1f}")
        elif isinstance(value, float):
            print(f"{key} = {value:.4f}")
        else:
            print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
