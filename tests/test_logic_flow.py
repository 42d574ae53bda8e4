"""flow/flow.py: the readers of the OpenROAD flow's reports (logic_flow).

Known answers for the timing run's lines, detailed routing's report and
its log; each slack is the worse corner whichever corner is worse; a
missing, doubled or garbled line, a slack with no timed path, and a report
in another form all fail. The flow itself (minutes) runs in `make flow` and
in signoff's logic_flow bench, not here.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

STA = """[INFO ODB-0227] LEF file: sg13g2_tech.lef
korva_sta setup_slow 0.4123
korva_sta hold_slow 0.0871
korva_sta setup_fast 1.9002
korva_sta hold_fast 0.0214
korva_sta slew_violations 0
korva_sta cap_violations 1
korva_sta unrouted_nets 0
korva_sta kept_cells 10
korva_sta cells 97
Startpoint: _40_ (rising edge-triggered flip-flop clocked by clk')
"""

DRC_TWO = """violation type: Short
	srcs: net12 net30
	bbox = ( 40.32, 21.84 ) - ( 40.48, 22.0 ) on Layer Metal2
violation type: Metal1.b
	srcs: _51_ net7
	bbox = ( 12.1, 30.2 ) - ( 12.3, 30.6 ) on Layer Metal1
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_parse_sta_known_answer():
    assert flow.parse_sta(STA) == {"setup_slow": 0.4123, "hold_slow": 0.0871,
                                   "setup_fast": 1.9002, "hold_fast": 0.0214,
                                   "slew_violations": 0, "cap_violations": 1,
                                   "unrouted_nets": 0, "kept_cells": 10, "cells": 97}


@pytest.mark.parametrize("text", [
    STA.replace("korva_sta hold_fast 0.0214\n", ""),               # missing
    STA + "korva_sta setup_slow 0.5\n",                            # doubled
    STA.replace("hold_fast 0.0214", "hold_fast abc"),              # garbled
    STA.replace("hold_fast 0.0214", "hold_fast nan"),              # not a number
    STA.replace("setup_fast 1.9002", "setup_fast 1.0000e+30"),    # no path timed
    STA.replace("unrouted_nets 0", "unrouted_nets 1.5"),           # not a count
    STA.replace("cells 97", "cells 0"),                            # nothing placed
    STA.replace("kept_cells 10", "kept_cells 9"),                  # a kit cell lost
    "",
])
def test_parse_sta_rejects_bad_lines(text):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text)


def test_count_drc_known_answers():
    assert flow.count_drc("") == 0
    assert flow.count_drc("\n") == 0
    assert flow.count_drc(DRC_TWO) == 2


@pytest.mark.parametrize("text", [
    "Number of violations = 0\n",                                  # not the report
    DRC_TWO.replace("bbox = ( 12.1, 30.2 ) - ( 12.3, 30.6 ) on Layer Metal1\n", ""),
    DRC_TWO.replace("violation type: Short", "violation type:"),
])
def test_count_drc_rejects_other_text(text):
    with pytest.raises(flow.FlowError):
        flow.count_drc(text)


def test_final_drc_count_takes_the_last():
    assert flow.final_drc_count(ROUTE_LOG) == 2
    with pytest.raises(flow.FlowError):
        flow.final_drc_count("[INFO DRT-0198] Complete detail routing.\n")


def test_figures_take_the_worse_corner_in_both_orders():
    sta = flow.parse_sta(STA)
    fig = flow.figures(sta, 0, 0)
    assert fig["setup_slack_ns"] == 0.4123          # slow is worse
    assert fig["hold_slack_ns"] == 0.0214           # fast is worse
    swapped = dict(sta, setup_slow=1.9002, setup_fast=0.4123,
                   hold_slow=0.0214, hold_fast=0.0871)
    fig = flow.figures(swapped, 0, 0)
    assert fig["setup_slack_ns"] == 0.4123          # fast is worse
    assert fig["hold_slack_ns"] == 0.0214           # slow is worse
    negative = dict(sta, hold_fast=-0.031)
    assert flow.figures(negative, 0, 0)["hold_slack_ns"] == -0.031


def test_figures_add_open_nets_to_route_violations():
    sta = dict(flow.parse_sta(STA), unrouted_nets=3)
    fig = flow.figures(sta, 2, 2)
    assert (fig["route_violations"], fig["drc_violations"], fig["unrouted_nets"]) == (5, 2, 3)


def test_figures_refuse_a_report_and_log_that_disagree():
    with pytest.raises(flow.FlowError):
        flow.figures(flow.parse_sta(STA), 0, 2)


def test_flow_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main(["--out", str(tmp_path / "run")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
