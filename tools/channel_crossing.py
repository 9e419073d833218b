#!/usr/bin/env python3
"""channel_crossing: the committed channel deck at ss, -40 C, AVDD 3.6 V, DVDD 1.08 V, MIM and rppd wcs.

A crossing that the specification's ranges allow and the three sign-off corners skip: slow MOS
and cold with the highest AVDD. At it, a run before the comparator-edge timepoints
(benches/rig.inc) ended at code 24 where 22 was due: the search's third trial held +64.5 mV and
the comparator kept the bit (design notes, "The channel-level stops"). This runs the committed
channel deck there at imb +50 and -50 fF and records offset, code, span and the smallest margin of
the search's six decisions (benches/channel_post.py, which also fails a run whose comparator
decided against a held value more than 10 mV from zero).

The sign-off corner slow_cold is ss, -40 C, DVDD 1.08 V with the resistor, capacitor and HBT
sections at wcs; `--at vdd=3.6` raises AVDD, so `signoff sim` builds the crossing's deck from the
committed configuration as it stands, and no configuration is copied or changed:

  signoff sim signoff/notac.toml channel --corner slow_cold --at vdd=3.6 --at imb_ff=IMB
      --samples 0 -j 1 --out build/channel_crossing/{p50,m50}

A run takes about 14 minutes of CPU (1,682 s for the two, 2026-12-24). With -j 2 the two
imbalances run at once.
Writes build/channel_crossing/results.json (merged over calls) and doc/results/channel_crossing.md.
Usage: tools/channel_crossing.py [--imb 50,-50] [-j N] [--report-only]
"""
import argparse
import datetime
import json
import os
import resource
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from notac import chanrun  # noqa: E402

CONFIG = "signoff/notac.toml"
OUT = os.path.join("build", "channel_crossing")
RESULTS = os.path.join(OUT, "results.json")
REPORT = os.path.join("doc", "results", "channel_crossing.md")
CROSSING = {"corner": "slow_cold", "at": {"vdd": 3.6}}
WHAT = "ss, -40 C, AVDD 3.6 V, DVDD 1.08 V, MIM and rppd wcs"


def folder_of(imb):
    return os.path.join(OUT, ("p" if imb >= 0 else "m") + f"{abs(imb):g}")


def command(imb):
    cmd = ["signoff", "sim", CONFIG, "channel", "--corner", CROSSING["corner"]]
    for k, v in CROSSING["at"].items():
        cmd += ["--at", f"{k}={v}"]
    return cmd + ["--at", f"imb_ff={imb:g}", "--samples", "0", "-j", "1", "--out", folder_of(imb)]


def run_folder(out):
    spec = os.path.join(ROOT, out, "spec", "channel")
    dirs = sorted(os.listdir(spec)) if os.path.isdir(spec) else []
    if len(dirs) != 1:
        raise RuntimeError(f"{out}: expected one run folder under spec/channel, found {len(dirs)}")
    return os.path.join(spec, dirs[0])


def tt_only_rows():
    """Rows of the configuration that hold at named corners only (span_tt, supply_current): `signoff
    sim --corner slow_cold` judges them there too and exits 1 on them; the crossing does not."""
    rows, todo = set(), [CONFIG]
    while todo:
        with open(os.path.join(ROOT, todo.pop(0)), "rb") as fh:
            data = tomllib.load(fh)
        inc = data.get("include", [])
        todo += [inc] if isinstance(inc, str) else list(inc)
        rows |= {r["name"] for r in data.get("spec", []) if r.get("corners")}
    return rows


def signoff_problems(text):
    """Rows that signoff sim reports missed or not measured, except rows held at named corners."""
    skip = tt_only_rows()
    out = []
    for line in text.splitlines():
        if line.startswith("row ") and (", missed" in line or ", not measured" in line):
            name = line[4:].split(",")[0]
            if name not in skip:
                out.append(line.strip()[:200])
    return out


def read(path):
    if not os.path.exists(path):
        return ""
    with open(path, errors="replace") as fh:
        return fh.read()


def collect(imb, rec):
    """The figures of one finished run folder into rec."""
    folder = run_folder(folder_of(imb))
    figs, problems = chanrun.summary(read(os.path.join(folder, "run.log")),
                                     read(os.path.join(folder, "post.log")))
    problems += signoff_problems(read(os.path.join(ROOT, OUT, f"signoff_sim_{os.path.basename(folder_of(imb))}.log")))
    rec.update(folder=os.path.relpath(folder, ROOT), figures=figs, problems=problems)
    return rec


def sources():
    def git(*args):
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return r.stdout.rstrip() if r.returncode == 0 else ""
    dirty = [line[3:] for line in git("status", "--porcelain", "--", "spice", "benches", "signoff",
                                       "notac", "rtl").splitlines()]
    return {"commit": git("rev-parse", "--short", "HEAD"), "changed": dirty,
            "started": datetime.datetime.now().isoformat(timespec="minutes")}


def run_all(imbs, jobs, results):
    meta = sources()
    todo = list(imbs)
    live = {}
    while todo or live:
        while todo and len(live) < jobs:
            imb = todo.pop(0)
            cmd = command(imb)
            os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
            log = open(os.path.join(ROOT, OUT, f"signoff_sim_{os.path.basename(folder_of(imb))}.log"), "w")
            log.write(" ".join(cmd) + "\n")
            log.flush()
            print(f"[channel_crossing] {' '.join(cmd)}", flush=True)
            live[imb] = (subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT),
                         time.time(), log, " ".join(cmd))
        time.sleep(5)
        for imb, (proc, t0, log, cmd) in list(live.items()):
            if proc.poll() is None:
                continue
            log.close()
            del live[imb]
            rec = {"imb_ff": imb, "command": cmd, "rc": proc.returncode,
                   "wall_s": round(time.time() - t0), **meta}
            try:
                collect(imb, rec)
            except (RuntimeError, OSError) as exc:
                rec.update(figures={}, problems=[str(exc)])
            results[f"{imb:g}"] = rec
            with open(os.path.join(ROOT, RESULTS), "w") as fh:
                json.dump(results, fh, indent=1)
            print(f"[channel_crossing] imb {imb:+g} fF: exit {proc.returncode}, {rec['figures']}, "
                  f"{'; '.join(rec['problems']) or 'no problem'}", flush=True)
    # CPU of the finished children (signoff sim and its ngspice runs)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"[channel_crossing] CPU of the runs together: {ru.ru_utime + ru.ru_stime:.0f} s", flush=True)


def fmt(v, nd):
    return "-" if v is None else f"{v:.{nd}f}"


def origin(r):
    if "rc" not in r:
        return r.get("how", "run folder collected")
    changed = ", ".join(r.get("changed", []))
    return (f"signoff sim exit {r['rc']}, from commit {r.get('commit')}"
            + (f" with changed sources: {changed}" if changed else "") + f", started {r.get('started')}")


def report(results):
    lines = ["# The channel at ss, -40 C, AVDD 3.6 V", "",
             "Generated by `make channel-crossing` (tools/channel_crossing.py); do not edit by hand.",
             f"The committed channel deck on the drawn core's extraction at {WHAT} (the sign-off",
             "corner slow_cold with AVDD raised to 3.6 V), one nominal run (no mismatch sample) at each",
             "imbalance. Outside CI and outside `signoff run`. Search margin: the smallest of the six",
             "held values at the search's comparator edges, signed positive where the comparator's",
             "answer agrees with it (benches/channel_post.py fails a run where one disagrees by more",
             "than 10 mV). signoff sim exits 1 at this corner on the rows that hold at tt only",
             "(span_tt, supply_current), which it judges at the corner asked for; the report leaves",
             "them out.", "",
             "| imb (fF) | Offset (mV) | Code | Span (V) | Search margin (mV) | Pre-trim (mV) | AVDD (uA) | Wall (min) | Run | Problems |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for key in sorted(results, key=float, reverse=True):
        r = results[key]
        f = r.get("figures", {})
        code = f.get("trim_code")
        lines.append(
            f"| {float(key):+g} | {fmt(f.get('offset_mv'), 3)} | {'-' if code is None else int(code)} | "
            f"{fmt(f.get('span_v'), 5)} | {fmt(f.get('search_margin_mv'), 2)} | "
            f"{fmt(f.get('offset_pretrim_mv'), 2)} | {fmt(f.get('iavdd_ua'), 2)} | "
            f"{fmt(r['wall_s'] / 60, 0) if 'wall_s' in r else '-'} | {origin(r)} | "
            f"{'; '.join(r.get('problems', [])) or 'none'} |")
    lines += ["", "Command of each run: " + "; ".join(f"`{results[k]['command']}`" for k in results), ""]
    with open(os.path.join(ROOT, REPORT), "w") as fh:
        fh.write("\n".join(lines))
    print(f"[channel_crossing] wrote {REPORT}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--imb", default="50,-50", help="imbalances in fF, with commas")
    ap.add_argument("-j", type=int, default=1, help="runs at once (one core each)")
    ap.add_argument("--report-only", action="store_true",
                    help="collect the run folders already in build/channel_crossing and write the report")
    a = ap.parse_args()
    os.chdir(ROOT)
    imbs = [float(x) for x in a.imb.split(",")]
    results = {}
    if os.path.exists(RESULTS):
        with open(RESULTS) as fh:
            results = json.load(fh)
    if a.report_only:
        for imb in imbs:
            rec = results.get(f"{imb:g}", {"imb_ff": imb, "command": " ".join(command(imb))})
            try:
                collect(imb, rec)
                if "rc" not in rec:
                    # a run folder that this script did not start: say so, with its deck's date
                    made = os.path.getmtime(os.path.join(ROOT, rec["folder"], "run.sp"))
                    rec.setdefault("how", "run folder collected (--report-only); deck built "
                                   + datetime.datetime.fromtimestamp(made).isoformat(timespec="minutes"))
            except (RuntimeError, OSError) as exc:
                rec.update(figures={}, problems=[str(exc)])
            results[f"{imb:g}"] = rec
        with open(os.path.join(ROOT, RESULTS), "w") as fh:
            json.dump(results, fh, indent=1)
    else:
        run_all(imbs, a.j, results)
    report(results)
    # signoff sim exits 1 on the rows held at tt only, which it judges here too: a run's own
    # failures are its problems (the post script's error, a missing figure, a solver stop)
    bad = [k for k, r in results.items() if r.get("problems")]
    if bad:
        sys.exit(f"channel_crossing: runs with problems at imb {', '.join(bad)} fF (see {REPORT})")


if __name__ == "__main__":
    main()
