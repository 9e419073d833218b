"""Tests of the flow bench's report reading (notac.flow).

The known answers come from small excerpts in the form that flow/sta.tcl and the OpenROAD flow
write; the test writes them under tests/cases/flow/ (a tree shaped like build/flow)."""
import json
import os
import shutil

import pytest

from notac import flow

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def path_report(slack, kind="max", end="period[3]$_DFFE_PN0P_", check="setup"):
    """One OpenSTA path, shortened to its head and its slack line."""
    tag = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: rst_sync[1]$_DFF_PN0_\n"
            f"            (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: {end} ({check} check against rising-edge clock clk)\n"
            f"Path Group: clk\n"
            f"Path Type: {kind}\n\n"
            f"-------------------------------------------------------------------------------------\n"
            f"                                      125.2129   data required time\n"
            f"                                       -2.5696   data arrival time\n"
            f"-------------------------------------------------------------------------------------\n"
            f"{slack:30.4f}   slack ({tag})\n\n\n")


def sta_report(corner, setups, holds, derates=("-early 0.9500", "-late 1.0500"), end=True,
               check_setup=""):
    text = f"corner {corner}\nliberty /pdk/sg13g2_stdcell_{corner}.lib\n"
    text += "".join(f"derate: set_timing_derate {d}\n" for d in derates)
    text += "## check_setup\n" + check_setup + "## setup\n"
    text += "".join(path_report(s) for s in setups)
    text += "## hold\n" + "".join(path_report(h, "min", check="hold") for h in holds)
    if end:
        text += "## end\n"
    return text


def write_tree(root, drc=0, antenna=0, drc_listed=None, slow=None, fast=None):
    design = os.path.join("ihp-sg13g2", "notac_ctrl", "base")
    for sub in ("logs", "reports", "sta"):
        os.makedirs(os.path.join(root, sub, design if sub != "sta" else ""), exist_ok=True)
    with open(os.path.join(root, "logs", design, "5_2_route.json"), "w") as fh:
        json.dump({"detailedroute__route__drc_errors__iter:0": 242,
                   flow.DRC_KEY: drc, flow.ANTENNA_KEY: antenna}, fh, indent=2)
    listed = drc if drc_listed is None else drc_listed
    with open(os.path.join(root, "reports", design, "5_route_drc.rpt"), "w") as fh:
        for _ in range(listed):
            fh.write("violation type: Short\n\tsrcs: net1 net2\n"
                     "\tbbox = ( 10.0, 20.0 ) - ( 10.2, 20.2 ) on Layer Metal2\n")
    for corner, text in (("slow", slow), ("fast", fast)):
        with open(os.path.join(root, "sta", f"{corner}.rpt"), "w") as fh:
            fh.write(text if text is not None else sta_report(corner, [12.1, 59.6], [0.36, 0.5]))


@pytest.fixture(scope="module")
def known_tree():
    shutil.rmtree(CASES, ignore_errors=True)
    write_tree(CASES,
               slow=sta_report("slow", [59.6309, 12.1014, 80.0], [0.3795, 0.364, 2.0]),
               fast=sta_report("fast", [12.3388, 61.2579], [0.0959, 0.1095]))
    return CASES


def test_known_answer(known_tree):
    figs = flow.figures(known_tree)
    assert list(figs) == ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                          "setup_slack_fast_ns", "hold_slack_fast_ns", "derate_pct"]
    assert figs == pytest.approx({
        "route_violations": 0, "setup_slack_slow_ns": 12.1014, "hold_slack_slow_ns": 0.364,
        "setup_slack_fast_ns": 12.3388, "hold_slack_fast_ns": 0.0959, "derate_pct": 5.0})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_least_in_either_order(order):
    setups = [3.25, -0.5, 7.0][::order]
    holds = [0.02, 0.75][::order]
    worst = flow.worst_slacks(sta_report("slow", setups, holds))
    assert worst == {"setup": -0.5, "hold": 0.02}


@pytest.mark.parametrize("order", [1, -1])
def test_derate_is_least_of_cell_and_net(order):
    lines = ["-cell_delay -early 0.9500", "-net_delay -early 0.9300", "-cell_delay -late 1.0700",
             "-net_delay -clock -rise -late 1.0600", "-net_delay -data -fall -late 1.0400",
             "-cell_delay -late 1.2000 [get_lib_cells {lib/sg13g2_buf_1}]"][::order]
    assert flow.derate_pct(sta_report("slow", [1.0], [1.0], derates=lines)) == pytest.approx(4.0)


def test_route_violations_counted(tmp_path):
    write_tree(str(tmp_path), drc=2, antenna=1)
    assert flow.figures(str(tmp_path))["route_violations"] == 3


@pytest.mark.parametrize("change", [
    dict(slow=sta_report("slow", [1.0], [1.0], end=False)),                 # run cut short
    dict(slow=sta_report("slow", [], [1.0])),                               # no setup path
    dict(slow=sta_report("slow", [1.0], [1.0]).replace("1.0000   slack", "1.0x00   slack", 1)),
    dict(slow=sta_report("slow", [1.0], [1.0]).replace("slack (MET)", "slack (VIOLATED)", 1)),
    dict(slow=sta_report("slow", [1.0], [1.0], derates=("-early 0.9500",))),  # no late derate
    dict(slow=sta_report("slow", [1.0], [1.0], derates=("-cell_delay -early 0.95",
                                                        "-cell_delay -late 1.05"))),  # no net
    dict(slow=sta_report("slow", [1.0], [1.0], derates=("-early x", "-late 1.05"))),
    dict(slow=sta_report("slow", [1.0], [1.0],
                         check_setup="Warning: There are 2 unconstrained endpoints.\n")),
    dict(slow=sta_report("slow", [1.0], [1.0]) + "Error: sta.tcl, 12 no such file\n"),
    dict(fast=sta_report("slow", [1.0], [1.0])),                            # wrong corner
    dict(slow=""),                                                          # empty report
    dict(drc=1, drc_listed=0),                                              # counts disagree
])
def test_garbled_input_fails(tmp_path, change):
    write_tree(str(tmp_path), **change)
    with pytest.raises(flow.FlowError):
        flow.figures(str(tmp_path))


def test_missing_or_broken_files_fail(tmp_path):
    root = str(tmp_path)
    write_tree(root)
    os.remove(os.path.join(root, "sta", "fast.rpt"))
    with pytest.raises(flow.FlowError):
        flow.figures(root)
    write_tree(root)
    metrics = os.path.join(root, "logs", "ihp-sg13g2", "notac_ctrl", "base", "5_2_route.json")
    with open(metrics, "w") as fh:
        fh.write('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(flow.FlowError):
        flow.figures(root)
    with open(metrics, "w") as fh:
        json.dump({flow.ANTENNA_KEY: 0}, fh)
    with pytest.raises(flow.FlowError):
        flow.figures(root)


def test_main_prints_nothing_on_failure(tmp_path, capsys):
    assert flow.main([str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().out == ""
