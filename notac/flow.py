"""Figures of the logic's stock OpenROAD flow (flow/run.sh): routing violations and sign-off slack.

flow/run.sh leaves, under build/flow:
  logs/ihp-sg13g2/notac_ctrl/base/5_2_route.json   the flow's metrics after detailed routing
  reports/ihp-sg13g2/notac_ctrl/base/5_route_drc.rpt  the detailed router's violations (empty: none)
  sta/slow.rpt, sta/fast.rpt                         OpenSTA on the routed design (flow/sta.tcl),
                                                     one corner's Liberty a session
A report of flow/sta.tcl holds a 'corner NAME' line, the derates as OpenSTA wrote them back
('derate: set_timing_derate ...'), then the sections '## check_setup' (empty when every endpoint
is constrained), '## setup', '## hold' (OpenSTA path reports, each ending in a 'slack' line) and
'## end'. The worst slack of a section is the least of its paths' slacks.

Anything missing, garbled or unexpected raises FlowError: the bench then fails and prints nothing.

    python3 -m notac.flow [--run] [WORK]   (--run: run flow/run.sh first; WORK: build/flow)
"""
import json
import math
import os
import re
import subprocess
import sys

CORNERS = ("slow", "fast")
DESIGN_DIR = os.path.join("ihp-sg13g2", "notac_ctrl", "base")
SECTIONS = ("## check_setup", "## setup", "## hold", "## end")
DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"

_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
_NUMBER = re.compile(r"^-?\d+(?:\.\d+)?$")


class FlowError(ValueError):
    """A flow result is missing or cannot be read."""


def _read(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as exc:
        raise FlowError(f"{path}: cannot read ({exc.strerror})") from exc


def worst_slacks(text, where="report"):
    """Worst (least) setup and hold slack, in ns, of one flow/sta.tcl report."""
    lines = text.splitlines()
    marks = {}
    for i, line in enumerate(lines):
        if line.strip() in SECTIONS:
            if line.strip() in marks:
                raise FlowError(f"{where}: section {line.strip()!r} twice")
            marks[line.strip()] = i
    missing = [s for s in SECTIONS if s not in marks]
    if missing:
        raise FlowError(f"{where}: no {', '.join(missing)} (a run cut short?)")
    order = [marks[s] for s in SECTIONS]
    if order != sorted(order):
        raise FlowError(f"{where}: sections out of order")
    for line in lines:
        if re.match(r"^\s*(Error|\[ERROR)", line):
            raise FlowError(f"{where}: {line.strip()}")
    check = [ln for ln in lines[order[0] + 1:order[1]] if ln.strip()]
    if check:
        raise FlowError(f"{where}: check_setup reports: {check[0].strip()}")
    worst = {}
    for name, lo, hi in (("setup", order[1], order[2]), ("hold", order[2], order[3])):
        slacks = []
        for line in lines[lo + 1:hi]:
            if "slack" not in line:
                continue
            m = _SLACK.match(line)
            if not m:
                raise FlowError(f"{where}: {name}: unread slack line {line.strip()!r}")
            value = float(m.group(1))
            if (value < 0) != (m.group(2) == "VIOLATED"):
                raise FlowError(f"{where}: {name}: slack {value} marked {m.group(2)}")
            slacks.append(value)
        if not slacks:
            raise FlowError(f"{where}: {name}: no path reported")
        worst[name] = min(slacks)
    return worst


def derate_pct(text, where="report"):
    """The on-chip-variation derate applied, in percent: the least of the global early and late
    derates on cell and on net delays, as OpenSTA wrote them back. Derates on named objects only
    add to these and are not counted."""
    found = {(kind, side): [] for kind in ("cell", "net") for side in ("early", "late")}
    for line in text.splitlines():
        if not line.startswith("derate:"):
            continue
        words = line[len("derate:"):].split()
        if not words or words[0] != "set_timing_derate":
            raise FlowError(f"{where}: unread derate line {line!r}")
        kinds, side, value = set(), None, None
        for w in words[1:]:
            if w in ("-cell_delay", "-net_delay"):
                kinds.add(w[1:].split("_")[0])
            elif w == "-cell_check":
                kinds.add("check")
            elif w in ("-early", "-late"):
                side = w[1:]
            elif w in ("-clock", "-data", "-rise", "-fall"):
                pass
            elif _NUMBER.match(w) and value is None:
                value = float(w)
            elif w.startswith("["):
                kinds = {"object"}  # a derate on named cells or nets: not a global one
                break
            else:
                raise FlowError(f"{where}: unread derate word {w!r} in {line!r}")
        if kinds == {"object"}:
            continue
        if side is None or value is None:
            raise FlowError(f"{where}: derate line without -early/-late or value: {line!r}")
        for kind in (kinds or {"cell", "net"}) - {"check"}:
            found[(kind, side)].append(value)
    pct = []
    for (kind, side), values in found.items():
        if not values:
            raise FlowError(f"{where}: no global {side} derate on {kind} delays")
        pct += [100.0 * ((1.0 - v) if side == "early" else (v - 1.0)) for v in values]
    return round(min(pct), 6)


def report_corner(text, where="report"):
    m = re.search(r"^corner (\S+)\s*$", text, re.M)
    if not m:
        raise FlowError(f"{where}: no 'corner' line")
    return m.group(1)


def route_violations(metrics_path, drc_report_path):
    """Violations left after detailed routing: the detailed router's DRC count plus the nets that
    break the antenna rule, from the flow's metrics; the router's own report must agree."""
    try:
        metrics = json.loads(_read(metrics_path))
    except json.JSONDecodeError as exc:
        raise FlowError(f"{metrics_path}: not JSON ({exc.msg})") from exc
    counts = []
    for key in (DRC_KEY, ANTENNA_KEY):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{metrics_path}: no count {key!r} (found {value!r})")
        counts.append(value)
    listed = sum(1 for ln in _read(drc_report_path).splitlines()
                 if ln.strip().lower().startswith("violation type"))
    if listed != counts[0]:
        raise FlowError(f"{drc_report_path}: lists {listed} violations, the metrics {counts[0]}")
    return sum(counts)


def figures(work):
    """All figures of the flow bench from a finished run under WORK, in print order."""
    out = {"route_violations": route_violations(
        os.path.join(work, "logs", DESIGN_DIR, "5_2_route.json"),
        os.path.join(work, "reports", DESIGN_DIR, "5_route_drc.rpt"))}
    derates = []
    for corner in CORNERS:
        path = os.path.join(work, "sta", f"{corner}.rpt")
        text = _read(path)
        if report_corner(text, path) != corner:
            raise FlowError(f"{path}: report of corner {report_corner(text, path)!r}")
        worst = worst_slacks(text, path)
        out[f"setup_slack_{corner}_ns"] = worst["setup"]
        out[f"hold_slack_{corner}_ns"] = worst["hold"]
        derates.append(derate_pct(text, path))
    out["derate_pct"] = min(derates)
    for name, value in out.items():
        if not math.isfinite(value):
            raise FlowError(f"{name}: not a finite number")
    return out


def main(argv):
    args = list(argv)
    run = "--run" in args
    args = [a for a in args if a != "--run"]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    work = args[0] if args else os.path.join(root, "build", "flow")
    if run:
        done = subprocess.run(["sh", os.path.join(root, "flow", "run.sh")], stdout=sys.stderr)
        if done.returncode != 0:
            print(f"flow: flow/run.sh failed ({done.returncode})", file=sys.stderr)
            return 1
    try:
        figs = figures(work)
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
