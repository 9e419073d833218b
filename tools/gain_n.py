#!/usr/bin/env python3
"""gain_n: the gain at N = 48, 96, 192 and 384 over the gain at N = 24, on transistors (outside CI).

For each corner asked (default tt and fast_hot, where the drawn core's first cut leaked most):
1. the gain bench as committed: `signoff sim signoff/notac.toml gain --corner C --samples 0 -j 1
   --out build/gain_n/C/gain` (its rows judged as in CI; it also gives the run folder: the
   corner's model header and the netlists, notac_core as its merged extraction);
2. benches/gain_n.sp in that run folder's place (build/gain_n/C/run: the same header and cells,
   the deck instead of the gain deck), run by ngspice, and benches/gain_n_post.py on its record.
Each ratio should be within 1 % of N/24 (dev_nN_pct); a miss is listed with its figure.
Writes build/gain_n/results.json (merged over calls) and doc/results/gain_n.md.
A run at tt takes about 35 minutes of CPU (3.3 ms of channel time).
Usage: tools/gain_n.py [--corner tt,fast_hot] [-j N] [--reuse] [--report-only]
"""
import argparse
import datetime
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gain_n")
RESULTS = os.path.join(OUT, "results.json")
REPORT = os.path.join(ROOT, "doc", "results", "gain_n.md")
NS = [48, 96, 192, 384]
LIMIT_PCT = 1.0


class GainNError(ValueError):
    """A run folder, a deck or a printed figure is missing or garbled."""


def header_of(run_sp):
    """The lines of a signoff run deck up to and including its `.include cells.spice` (the
    corner's model sections, options, temperature and supply parameters)."""
    lines = run_sp.splitlines()
    for i, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            return "\n".join(lines[: i + 1]) + "\n"
    raise GainNError("the run deck has no '.include cells.spice'")


def inline_includes(text, root, depth=0):
    """The deck with every `.include $ROOT/...` line replaced by that file's text, $ROOT resolved
    in it too (as signoff writes a bench's run deck, whose included files hold $ROOT as well)."""
    if depth > 5:
        raise GainNError("includes nested too deep")
    out = []
    for line in text.replace("$ROOT", root).splitlines():
        tok = line.split()
        if len(tok) == 2 and tok[0].lower() == ".include" and tok[1].startswith(root + "/"):
            try:
                with open(tok[1]) as fh:
                    out.append(inline_includes(fh.read(), root, depth + 1).rstrip("\n"))
            except OSError as exc:
                raise GainNError(f"included file missing: {tok[1]}") from exc
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def figures_of(text):
    """{name: value} of 'name = value' lines; a garbled value raises."""
    out = {}
    for line in text.splitlines():
        if " = " not in line or line.startswith(("*", "#")):
            continue
        k, v = line.split(" = ", 1)
        k = k.strip()
        if not k.replace("_", "").isalnum():
            continue
        try:
            out[k] = float(v.split()[0])
        except (ValueError, IndexError) as exc:
            raise GainNError(f"garbled figure line: {line!r}") from exc
    return out


def verdicts(figs, limit=LIMIT_PCT):
    """[(N, ratio, dev_pct, 'met'|'missed')] for N = 48 ... 384; a missing figure raises."""
    rows = []
    for n in NS:
        try:
            r, d = figs[f"ratio_n{n}"], figs[f"dev_n{n}_pct"]
        except KeyError as exc:
            raise GainNError(f"no figure {exc.args[0]}") from exc
        rows.append((n, r, d, "met" if abs(d) <= limit else "missed"))
    return rows


def run_corner(corner, reuse):
    d = os.path.join(OUT, corner)
    os.makedirs(d, exist_ok=True)
    rec = {"corner": corner, "date": datetime.date.today().isoformat(), "commit": git_commit()}
    gain_out = os.path.join(d, "gain")
    glog = os.path.join(d, "signoff_sim_gain.log")
    if reuse and os.path.isfile(glog):
        # --reuse: the gain bench's run of an earlier call (same sources) is kept
        with open(glog) as fh:
            rec["gain_rc"] = 0 if "missed" not in fh.read() else 1
    else:
        with open(glog, "w") as log:
            r = subprocess.run(["signoff", "sim", "signoff/notac.toml", "gain", "--corner", corner,
                                "--samples", "0", "-j", "1", "--out", gain_out], cwd=ROOT,
                               stdout=log, stderr=subprocess.STDOUT)
        rec["gain_rc"] = r.returncode
    src = os.path.join(gain_out, "spec", "gain", corner)
    if not os.path.isfile(os.path.join(src, "run.sp")):
        rec["error"] = f"no gain run folder in {src}"
        return rec
    with open(os.path.join(src, "post.log")) as fh:
        rec["gain"] = figures_of(fh.read())
    run = os.path.join(d, "run")
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    shutil.copy(os.path.join(src, "cells.spice"), run)
    shutil.copy(os.path.join(gain_out, "spice", ".spiceinit"), run)
    with open(os.path.join(src, "run.sp")) as fh:
        head = header_of(fh.read())
    with open(os.path.join(ROOT, "benches", "gain_n.sp")) as fh:
        deck = inline_includes(fh.read(), ROOT)
    with open(os.path.join(run, "run.sp"), "w") as fh:
        fh.write(head + deck)
    with open(os.path.join(run, "run.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    rec["ngspice_rc"] = r.returncode
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gain_n_post.py")], cwd=ROOT,
                       env=dict(os.environ, SIGNOFF_DIR=run), capture_output=True, text=True)
    with open(os.path.join(run, "post.log"), "w") as fh:
        fh.write(p.stdout + p.stderr)
    if p.returncode != 0:
        rec["error"] = p.stdout.strip().splitlines()[-1] if p.stdout.strip() else "post failed"
        return rec
    rec["figures"] = figures_of(p.stdout)
    with open(os.path.join(run, "run.log")) as fh:
        for line in fh:
            if "Total analysis time" in line or "Total CPU time" in line:
                rec.setdefault("cpu", []).append(line.strip())
    return rec


def git_commit():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "layout",
                            "signoff"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return r.stdout.strip() + (" with uncommitted sources" if dirty else "")


def report(results):
    lines = ["# Gain against N on transistors (make gain-n, outside CI)", "",
             "Generated by tools/gain_n.py from build/gain_n/results.json; do not edit by hand.", "",
             "The whole channel with its logic (benches/gain_n.sp: the channel schematic, notac_core as",
             "its merged extraction, the gain bench's rig), ten conversions: dC = -3.125 and +3.125 fF",
             "(1/32 of full scale, sensor units of 0.78 fF) at N = 24, 48, 96, 192 and 384, trim forced",
             "to code 32, imb 0. Each gain is the slope of the held VOUT - VREFOUT between the two inputs;",
             f"each ratio to N = 24's should be within {LIMIT_PCT:g} % of N/24. Run per corner: `signoff",
             "sim signoff/notac.toml gain --corner C --samples 0 -j 1` (the gain bench, whose ratio is",
             "N = 48 over 24 at +-50 fF), then the deck in that run folder's place.", ""]
    lines += ["| corner | N | ratio | N/24 | deviation | status |", "|---|---|---|---|---|---|"]
    notes = []
    for corner in sorted(results):
        rec = results[corner]
        if "figures" not in rec:
            lines.append(f"| {corner} | | | | | no figure: {rec.get('error', 'not run')} |")
            continue
        for n, r, d, st in verdicts(rec["figures"]):
            lines.append(f"| {corner} | {n} | {r:.4f} | {n / 24:g} | {d:+.2f} % | {st} |")
        g = rec.get("gain", {})
        notes.append(f"- {corner}: run of {rec['date']} from commit {rec['commit']}; gain slope at "
                     f"N = 24 {rec['figures'].get('slope24_v_per_g', float('nan')):.5f} V/g; the gain "
                     f"bench in the same call: ratio {g.get('ratio', float('nan')):.5f} "
                     f"(signoff sim exit {rec.get('gain_rc')})")
    lines += [""] + notes + [""]
    with open(REPORT, "w") as fh:
        fh.write("\n".join(lines))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt,fast_hot")
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--report-only", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="keep the gain bench's run of an earlier call")
    a = ap.parse_args()
    results = {}
    if os.path.isfile(RESULTS):
        with open(RESULTS) as fh:
            results = json.load(fh)
    if not a.report_only:
        corners = [c for c in a.corner.split(",") if c]
        with ThreadPoolExecutor(max_workers=max(1, a.j)) as ex:
            for rec in ex.map(lambda c: run_corner(c, a.reuse), corners):
                results[rec["corner"]] = rec
        os.makedirs(OUT, exist_ok=True)
        with open(RESULTS, "w") as fh:
            json.dump(results, fh, indent=1)
    report(results)
    missed = [c for c, rec in results.items() if "figures" not in rec or
              any(v[3] == "missed" for v in verdicts(rec["figures"]))]
    print("gain_n: " + ("every ratio within 1 %" if not missed else "missed or not measured at " + ", ".join(missed)))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
