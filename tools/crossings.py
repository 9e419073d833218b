#!/usr/bin/env python3
"""crossings: each block's shortest bench once at the crossings that the specification's ranges allow.

The three sign-off corners pair slow MOS with cold, wcs passives and AVDD 3.0 V, and fast MOS with
hot, bcs passives and AVDD 3.6 V. Before the corners count as closed (specification, acceptance
check) every block bench runs once, outside CI, at the crossings that the ranges also allow:

  ss_cold_3v0_capbcs  slow_cold with the MIM capacitors at bcs (design review, F5)
  ff_hot_3v0          fast_hot at AVDD 3.0 V (fast and hot at low supply)
  ff_hot_rc_wcs       fast_hot with resistors and capacitors at wcs (passives against transistors)
  ff_cold_rc_wcs      the same at -40 C
  ss_cold_rc_bcs      slow_cold with resistors and capacitors at bcs
  ss_hot_rc_bcs       the same at 85 C
  sf_hot_3v6 .. fs_cold_3v0  the kit's skewed MOS corners (mos_sf: slow NMOS, fast PMOS; mos_fs:
                      the reverse), hot and cold, AVDD 3.6 and 3.0 V, for the OTA's benches only
                      (design review, third part, G1: the boost bias must follow the sinks' Vdsat)

`signoff sim` selects the corner, AVDD (--at vdd=) and temperature (--at temp=), but a corner's
res and cap sections, and a MOS section other than the corner's, only through a [[corner]] of the
locked file. So for each bench and base condition `signoff sim ... --samples 0 -j 1 --out
build/crossings/...` builds (and runs) the deck's run folder; for a crossing that changes the
passives or the MOS corner, the run folder is copied, the cornerRES.lib, cornerCAP.lib or both
cornerMOS*.lib sections of its header are replaced, and ngspice (or the command bench) runs again in
the copy. The kit's models are not touched. One simulation runs at a time, or one a job with -j
(each bench and base condition is one job: its base run, then its copies, in order).

Writes build/crossings/results.json (merged over calls) and doc/results/crossings.md.
Usage: tools/crossings.py [--bench B[,B]] [--crossing X[,X]] [-j JOBS] [--report-only]
"""
import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/notac.toml"
OUT = os.path.join("build", "crossings")
RESULTS = os.path.join(OUT, "results.json")
META = os.path.join(OUT, "sources.json")
REPORT = os.path.join("doc", "results", "crossings.md")

# shortest first (seconds of CPU at tt in signoff sim runs of these decks)
BENCHES = ["ota_loop", "sh_droop", "ota_dc", "ota_start", "boost_loop", "noise", "lsh", "exc", "sh",
           "core_tran", "comp", "trim"]
# the benches of the OTA and the core that its bias bears on: the skewed MOS crossings run these
OTA_BENCHES = ["ota_dc", "boost_loop", "ota_start", "core_tran", "noise"]

# base: the sign-off corner whose MOS, DIO and DVDD the crossing keeps; at: what signoff sim sets
# on top of it; swap: the passive corner sections replaced in the run's header
CROSSINGS = [
    {"name": "ss_cold_3v0_capbcs", "base": "slow_cold", "at": {"vdd": 3.0}, "swap": {"cap": "bcs"},
     "why": "design review, F5: ss, -40 C, AVDD 3.0 V with the MIM at bcs (smallest C); "
            "resistors stay at slow_cold's wcs"},
    {"name": "ff_hot_3v0", "base": "fast_hot", "at": {"vdd": 3.0}, "swap": {},
     "why": "fast and hot at the low end of AVDD (specification, acceptance check); "
            "DVDD stays at fast_hot's 1.32 V"},
    {"name": "ff_hot_rc_wcs", "base": "fast_hot", "at": {}, "swap": {"res": "wcs", "cap": "wcs"},
     "why": "passives against transistors: fast MOS with the largest R and C, hot (leakage, "
            "fast_hot's own temperature)"},
    {"name": "ff_cold_rc_wcs", "base": "fast_hot", "at": {"temp": -40}, "swap": {"res": "wcs", "cap": "wcs"},
     "why": "passives against transistors: fast MOS with the largest R and C, cold (fastest "
            "switching and highest threshold with the largest loads)"},
    {"name": "ss_cold_rc_bcs", "base": "slow_cold", "at": {"vdd": 3.0}, "swap": {"res": "bcs", "cap": "bcs"},
     "why": "passives against transistors: slow MOS with the smallest R and C, cold (least "
            "headroom, slow_cold's own temperature)"},
    {"name": "ss_hot_rc_bcs", "base": "slow_cold", "at": {"temp": 85}, "swap": {"res": "bcs", "cap": "bcs"},
     "why": "passives against transistors: slow MOS with the smallest R and C, hot (most leakage "
            "onto the smallest capacitors, lowest gm of a slow device)"},
]
# the skewed MOS corners: the hot ones on fast_hot's passives (bcs) and DVDD, the cold ones on
# slow_cold's (wcs), each at both ends of AVDD
for _mos, _what in (("sf", "slow NMOS, fast PMOS"), ("fs", "fast NMOS, slow PMOS")):
    for _hot in (True, False):
        for _vdd in (3.6, 3.0):
            _base = "fast_hot" if _hot else "slow_cold"
            _own = 3.6 if _hot else 3.0
            CROSSINGS.append({
                "name": f"{_mos}_{'hot' if _hot else 'cold'}_{str(_vdd).replace('.', 'v')}",
                "base": _base, "at": {} if _vdd == _own else {"vdd": _vdd}, "swap": {"mos": _mos},
                "benches": OTA_BENCHES,
                "why": f"skewed MOS corner mos_{_mos} ({_what}), {'85' if _hot else '-40'} C, AVDD {_vdd:g} V, "
                       f"{_base}'s passives and DVDD: the boost bias against the sinks' Vdsat (design "
                       "review, third part, G1)"})

LIBFILE = {"res": ("cornerRES.lib",), "cap": ("cornerCAP.lib",), "mos": ("cornerMOSlv.lib", "cornerMOShv.lib")}
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
TROUBLE = re.compile(r"^\s*(Error|ERROR)\b|timestep too small|fatal|doAnalyses: .*abort|"
                     r"measure .* failed|meas.* failed|out of interval", re.I | re.M)


def load_config():
    """notac.toml and the files it includes: corners, benches, rows."""
    cfg = {"corner": [], "bench": [], "spec": []}
    todo = [CONFIG]
    while todo:
        path = todo.pop(0)
        with open(os.path.join(ROOT, path), "rb") as fh:
            data = tomllib.load(fh)
        inc = data.get("include", [])
        todo += [inc] if isinstance(inc, str) else list(inc)
        for key in cfg:
            cfg[key] += data.get(key, [])
        cfg.setdefault("files", []).append(path)
    return cfg


def base_key(x):
    at = "_".join(f"{k}{v}" for k, v in sorted(x["at"].items()))
    return x["base"] + (f"_{at}" if at else "")


def conditions(cfg, x):
    """Process, AVDD, DVDD, temperature and sections of a crossing."""
    c = next(c for c in cfg["corner"] if c["name"] == x["base"])
    d = {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
         "dvdd": c.get("params", {}).get("dvdd"), "res": c.get("res", "typ"), "cap": c.get("cap", "typ"),
         "hbt": c.get("hbt", "typ")}
    d.update(x["at"])
    d.update({k: v for k, v in x["swap"].items() if k != "mos"})
    if "mos" in x["swap"]:
        d["process"] = x["swap"]["mos"]
    return d


def figures(log):
    """Every 'name = number' line that the bench printed, in order: name -> [values]."""
    figs = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            val = float(m.group(2))
        except ValueError:
            continue
        figs.setdefault(m.group(1), []).append(val)
    return figs


def trouble(log):
    return sorted({m.group(0).strip()[:80] for m in TROUBLE.finditer(log)})


def signoff_base(bench, x):
    """signoff sim of one bench at the crossing's base condition, in a folder of its own."""
    out = os.path.join(OUT, bench, base_key(x))
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", x["base"], "--samples", "0", "-j", "1",
           "--out", out]
    for k, v in x["at"].items():
        cmd += ["--at", f"{k}={v}"]
    t0 = time.time()
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    wall = time.time() - t0
    with open(os.path.join(ROOT, out, "signoff_sim.log"), "w") as fh:
        fh.write(" ".join(cmd) + "\n" + run.stdout + run.stderr)
    spec = os.path.join(ROOT, out, "spec", bench)
    dirs = [os.path.join(spec, d) for d in sorted(os.listdir(spec))] if os.path.isdir(spec) else []
    if len(dirs) != 1:
        raise RuntimeError(f"signoff sim {bench} at {base_key(x)}: expected one run folder, found "
                           f"{len(dirs)}; see {out}/signoff_sim.log")
    return out, dirs[0], wall, " ".join(cmd)


def swap_sections(text, swap, label):
    """Replace the .lib lines of cornerRES.lib / cornerCAP.lib / cornerMOS*.lib with the crossing's
    sections."""
    for kind, corner in swap.items():
        for lib in LIBFILE[kind]:
            pat = re.compile(r"^(\.lib\s+\S*" + re.escape(lib) + r"\s+)" + kind + r"_\w+\s*$",
                             re.M | re.I)
            text, n = pat.subn(lambda m: m.group(1) + f"{kind}_{corner}", text)
            if n != 1:
                raise RuntimeError(f"{label}: {n} {lib} lines in the header, expected one")
    return text


def run_deck(bench, base_out, base_dir, x, dest):
    """Copy signoff's run folder, swap the header's passive sections, run ngspice in the copy."""
    shutil.rmtree(dest, ignore_errors=True)
    shutil.copytree(base_dir, dest)
    for f in ("run.log", "run.log.cmd"):
        if os.path.exists(os.path.join(dest, f)):
            os.remove(os.path.join(dest, f))
    deck = os.path.join(dest, "run.sp")
    with open(deck) as fh:
        text = fh.read()
    text = swap_sections(text, x["swap"], f"{bench} {x['name']}")
    text = re.sub(r"^\* run at .*$", f"* crossing {x['name']}: {x['why']}", text, count=1, flags=re.M)
    with open(deck, "w") as fh:
        fh.write(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(os.path.join(ROOT, base_out, "spice")))
    t0 = time.time()
    with open(os.path.join(dest, "run.log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=dest, env=env, stdout=log,
                             stderr=subprocess.STDOUT, timeout=3600)
    return run.returncode, time.time() - t0


def run_command(bench, cfg, base_dir, x, cond, dest):
    """The command bench again, with the swapped header and its own folder."""
    b = next(b for b in cfg["bench"] if b["name"] == bench)
    shutil.rmtree(dest, ignore_errors=True)
    shutil.copytree(base_dir, dest)
    header = os.path.join(dest, "header.spice")
    with open(header) as fh:
        text = fh.read()
    text = swap_sections(text, x["swap"], f"{bench} {x['name']}")
    with open(header, "w") as fh:
        fh.write(f"* crossing {x['name']}\n" + text)
    env = dict(os.environ, SIGNOFF_DIR=os.path.abspath(dest), SIGNOFF_HEADER=os.path.abspath(header),
               SIGNOFF_NETLIST=os.path.abspath(os.path.join(dest, "cells.spice")),
               SIGNOFF_CORNER=x["name"], SIGNOFF_PROCESS=cond["process"],
               SIGNOFF_VDD=str(cond["vdd"]), SIGNOFF_TEMP=str(cond["temp"]), SIGNOFF_SEED="1",
               SIGNOFF_DVDD=str(cond["dvdd"]))
    t0 = time.time()
    with open(os.path.join(dest, "command.log"), "w") as log:
        run = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", b["command"]], cwd=ROOT,
                             env=env, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    return run.returncode, time.time() - t0


def read_log(folder):
    for f in ("run.log", "command.log"):
        p = os.path.join(folder, f)
        if os.path.exists(p):
            with open(p, errors="replace") as fh:
                return fh.read()
    return ""


def run_one(cfg, bench, x, bases, is_command):
    """One bench at one crossing: its base run (once a bench and base condition), then the copy."""
    cond = conditions(cfg, x)
    rec = {"bench": bench, "crossing": x["name"], "cond": cond}
    try:
        bk = base_key(x)
        if bk not in bases:
            print(f"[crossings] signoff sim {bench} at {bk}", flush=True)
            bases[bk] = signoff_base(bench, x)
        base_out, base_dir, base_wall, base_cmd = bases[bk]
        base_log = read_log(base_dir)
        rec["base"] = {"key": bk, "folder": base_dir, "command": base_cmd,
                       "figures": figures(base_log), "trouble": trouble(base_log),
                       "wall_s": round(base_wall, 1)}
        if not x["swap"]:
            rec.update(folder=base_dir, rc=0, wall_s=round(base_wall, 1),
                       how=base_cmd, figures=rec["base"]["figures"],
                       trouble=rec["base"]["trouble"])
        else:
            dest = os.path.join(ROOT, OUT, bench, x["name"])
            print(f"[crossings] {bench} at {x['name']} (swap {x['swap']})", flush=True)
            if is_command[bench]:
                rc, wall = run_command(bench, cfg, base_dir, x, cond, dest)
            else:
                rc, wall = run_deck(bench, base_out, base_dir, x, dest)
            log = read_log(dest)
            rec.update(folder=dest, rc=rc, wall_s=round(wall, 1),
                       how=f"{base_cmd}, then the header's "
                           + ", ".join(f"{k}_{v}" for k, v in x["swap"].items())
                           + " sections in a copy of the run folder",
                       figures=figures(log), trouble=trouble(log))
        missing = sorted(set(rec["base"]["figures"]) - set(rec["figures"]))
        if rec["rc"] != 0 or missing:
            rec["failed"] = (f"exit {rec['rc']}" if rec["rc"] else "") + \
                            (f" figures not printed: {', '.join(missing)}" if missing else "")
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as exc:
        rec["failed"] = str(exc)
        rec.setdefault("figures", {})
    rec["folder"] = os.path.relpath(rec.get("folder", os.path.join(ROOT, OUT)), ROOT)
    if "base" in rec:
        rec["base"]["folder"] = os.path.relpath(rec["base"]["folder"], ROOT)
    return rec


def run_all(cfg, benches, crossings, results, jobs=1):
    """Every bench at every crossing that it runs at; one job a bench and base condition (its base
    run, then its copies, in order), at most `jobs` at once."""
    import concurrent.futures
    import threading
    is_command = {b["name"]: "command" in b for b in cfg["bench"]}
    groups = {}
    for bench in benches:
        for x in crossings:
            if bench in x.get("benches", BENCHES):
                groups.setdefault((bench, base_key(x)), []).append(x)
    lock = threading.Lock()

    def job(bench, xs):
        bases = {}
        for x in xs:
            rec = run_one(cfg, bench, x, bases, is_command)
            key = f"{bench}/{x['name']}"
            with lock:
                results[key] = rec
                with open(os.path.join(ROOT, RESULTS), "w") as fh:
                    json.dump(results, fh, indent=1)
            figs = ", ".join(f"{k}={'/'.join(f'{v:.4g}' for v in vs)}" for k, vs in rec["figures"].items())
            print(f"[crossings] {key}: {rec.get('failed', 'ran')}: {figs}", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(job, bench, xs) for (bench, _), xs in groups.items()]
        for f in futures:
            f.result()


def sources():
    """The commit that the runs start from, and the sources changed since (their figures differ)."""
    def git(*args):
        r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return r.stdout.rstrip() if r.returncode == 0 else ""
    dirty = [line[3:] for line in git("status", "--porcelain", "--", "spice", "benches", "signoff",
                                       "notac", "rtl").splitlines()]
    return {"commit": git("rev-parse", "--short", "HEAD"), "changed": dirty,
            "started": datetime.datetime.now().isoformat(timespec="minutes")}


def rows_for(cfg, bench, name):
    return [r for r in cfg["spec"] if r.get("figure") == f"{bench}.{name}"]


def fmt(v):
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "nan"
    return f"{v:.4g}"


def judge(row, values):
    """met / missed for a row that holds at every corner; others are said to be not judged here."""
    if "corners" in row:
        return None, f"row {row['name']} holds at {', '.join(row['corners'])} only"
    if "statistic" in row:
        return None, f"row {row['name']} is the {row['statistic']} of {row.get('samples')} samples"
    lo, hi = row.get("min"), row.get("max")
    bad = [v for v in values if math.isnan(v) or (lo is not None and v < lo) or (hi is not None and v > hi)]
    return (not bad), None


def spare(row, values):
    """Least distance of the values from the row's limits, as a share of the window (two limits)
    or of the limit's size (one); a count or flag against a whole-number limit is not measured."""
    lo, hi = row.get("min"), row.get("max")
    lims = [x for x in (lo, hi) if x is not None]
    if all(float(v).is_integer() for v in values) and all(float(x).is_integer() for x in lims):
        return float("inf")
    size = (hi - lo) if (lo is not None and hi is not None) else (abs(lims[0]) if lims else 0.0)
    out = []
    for v in values:
        if hi is not None:
            out.append((hi - v) / (size or 1.0))
        if lo is not None:
            out.append((v - lo) / (size or 1.0))
    return min(out) if out else float("inf")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        s = f"{lo:g} to {hi:g}{unit}"
    elif lo is not None:
        s = f"at least {lo:g}{unit}"
    elif hi is not None:
        s = f"at most {hi:g}{unit}"
    else:
        s = "reported"
    return s + f" ({row['name']}{', stretch' if row.get('stretch') else ''})"


def report(cfg, results):
    today = datetime.date.today().isoformat()
    order = {b: i for i, b in enumerate(BENCHES)}
    xorder = {x["name"]: i for i, x in enumerate(CROSSINGS)}
    recs = sorted(results.values(), key=lambda r: (order.get(r["bench"], 99), xorder.get(r["crossing"], 99)))
    lines = [
        "# Block benches at the crossings of the specification's ranges",
        "",
        f"Generated by `make crossings` (tools/crossings.py) on {today}; do not edit by hand.",
        "Every figure is one nominal run of the bench named (no mismatch sample), at the crossing",
        "named: benches that hold notac_core (ota_loop, ota_start, boost_loop, noise, core_tran) simulate the drawn core's",
        "extraction, the rest the schematics with their estimated wire loads. These runs are outside CI and outside",
        "`signoff run`: they are the specification's crossing runs (acceptance check, last paragraph).",
        "The channel, linearity and gain benches were not run here.",
        "",
    ]
    metas = []
    if os.path.exists(os.path.join(ROOT, META)):
        with open(os.path.join(ROOT, META)) as fh:
            metas = json.load(fh)
        metas = metas if isinstance(metas, list) else [metas]
    for meta in metas:
        changed = ", ".join(meta["changed"]) if meta["changed"] else "none"
        what = meta.get("what", "all runs")
        lines += [f"{what[0].upper() + what[1:]}: started {meta['started']} from commit {meta['commit']}; "
                  f"sources changed since that commit, and simulated as they stood: {changed}.", ""]
    lines += [
        "## How each crossing was run",
        "",
        "`signoff sim signoff/notac.toml BENCH --corner BASE [--at vdd=|temp=] --samples 0 -j 1 "
        "--out build/crossings/BENCH/...` builds and runs the deck at the base condition. signoff",
        "selects a corner's resistor and capacitor sections only through the corners of the locked",
        "file, so where a crossing changes them the run folder is copied and the header's",
        "`cornerRES.lib` / `cornerCAP.lib` sections are replaced (the kit's model files unchanged);",
        "for a skewed MOS crossing both `cornerMOSlv.lib` and `cornerMOShv.lib` sections are. ngspice,",
        "or the command bench with that header, then runs in the copy. DIO sections and DVDD are",
        "those of the base corner, and MOS sections too outside the skewed crossings; HBT sections",
        "are left as they are (no bipolar in the design).",
        "",
        "| Crossing | MOS | AVDD | DVDD | Temp | rppd | MIM | Base run | Why |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for x in CROSSINGS:
        c = conditions(cfg, x)
        at = " ".join(f"--at {k}={v}" for k, v in x["at"].items())
        lines.append(f"| {x['name']} | {c['process']} | {c['vdd']:g} V | {c['dvdd']:g} V | {c['temp']:g} C "
                     f"| {c['res']} | {c['cap']} | {x['base']} {at}".rstrip() + f" | {x['why']} |")
    lines += [
        "",
        "Temperatures: F5 is cold by definition and the low-supply fast crossing keeps fast_hot's 85 C.",
        "For passives against transistors both ends of the range were run, since each end stresses",
        "another thing: cold gives the highest thresholds and least headroom, hot the most junction",
        "leakage onto the capacitors and the lowest mobility.",
        "The skewed MOS crossings (mos_sf, mos_fs) run only the benches of the OTA and the core that",
        "its bias bears on: " + ", ".join(OTA_BENCHES) + ".",
        "",
    ]
    misses, fails, close, table = [], [], [], []
    for r in recs:
        b, xn = r["bench"], r["crossing"]
        if r.get("failed"):
            fails.append(f"- {b} at {xn}: run failed ({r['failed'].strip()}); folder {r.get('folder')}")
        if r.get("trouble"):
            fails.append(f"- {b} at {xn}: the log says: {'; '.join(r['trouble'])}")
        base_figs = r.get("base", {}).get("figures", {})
        names = list(r["figures"]) or list(base_figs)
        for name in names:
            vals = r["figures"].get(name, [])
            rows = rows_for(cfg, b, name)
            shown = ", ".join(fmt(v) for v in vals) if vals else "not printed"
            swapped = any(x["name"] == xn and x["swap"] for x in CROSSINGS)
            base = ", ".join(fmt(v) for v in base_figs.get(name, [])) if swapped else ""
            if not rows:
                table.append(f"| {b} | {xn} | {name} | {shown} | {base} | no row | reported |")
                continue
            for row in rows:
                ok, why = judge(row, vals) if vals else (False, None)
                if why:
                    status = f"not judged: {why}"
                else:
                    status = "met" if ok else "**missed**"
                    if not ok:
                        misses.append(f"- {b} at {xn}: {name} = {shown} against {limit_text(row)}")
                    elif spare(row, vals) < 0.05:
                        close.append(f"- {b} at {xn}: {name} = {shown} against {limit_text(row)} "
                                     f"({100 * spare(row, vals):.1f}% of the limit to spare)")
                table.append(f"| {b} | {xn} | {name} | {shown} | {base} | {limit_text(row)} | {status} |")
    lines += ["## Missed rows and failed runs", ""]
    lines += misses or ["- no row missed"]
    lines += fails or ["- every run finished and printed every figure of its base run"]
    lines += ["", "Rows met with less than 5% to spare (of the window between two limits, or of a single limit):", ""]
    lines += close or ["- none"]
    lines += [
        "",
        "## Figures",
        "",
        "Value: the crossing's figure (several where the bench prints it more than once, e.g. per input",
        "common mode). Before the swap: the same deck at its base run, for crossings that swap",
        "passive sections. A row that holds only at named corners, or a spread over mismatch",
        "samples, is not judged on one nominal run.",
        "",
        "| Bench | Crossing | Figure | Value | Before the swap | Limit (row) | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += table
    lines += ["", "## Runs", "", "| Bench | Crossing | Wall time (s) | Run folder |", "|---|---|---|---|"]
    for r in recs:
        lines.append(f"| {r['bench']} | {r['crossing']} | {r.get('wall_s', '')} | {r.get('folder', '')} |")
    os.makedirs(os.path.join(ROOT, os.path.dirname(REPORT)), exist_ok=True)
    with open(os.path.join(ROOT, REPORT), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(f"[crossings] wrote {REPORT}: {len(misses)} missed, {len(fails)} run notes")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bench", help="benches, with commas (default: all block benches)")
    ap.add_argument("--crossing", help="crossings, with commas (default: all)")
    ap.add_argument("--report-only", action="store_true", help="rewrite the report from results.json")
    ap.add_argument("--fresh", action="store_true", help="forget earlier results")
    ap.add_argument("-j", "--jobs", type=int, default=1,
                    help="benches and base conditions run at once (each its own simulation)")
    a = ap.parse_args()
    os.chdir(ROOT)
    cfg = load_config()
    benches = a.bench.split(",") if a.bench else BENCHES
    names = a.crossing.split(",") if a.crossing else [x["name"] for x in CROSSINGS]
    unknown = [b for b in benches if b not in BENCHES] + [n for n in names if n not in [x["name"] for x in CROSSINGS]]
    if unknown:
        sys.exit(f"crossings: unknown bench or crossing: {', '.join(unknown)}")
    crossings = [x for x in CROSSINGS if x["name"] in names]
    os.makedirs(OUT, exist_ok=True)
    results = {}
    if os.path.exists(RESULTS) and not a.fresh:
        with open(RESULTS) as fh:
            results = json.load(fh)
    if not a.report_only:
        # one record a call: a partial call (--bench, --crossing) adds its own to the full run's
        metas = []
        if os.path.exists(os.path.join(ROOT, META)) and not a.fresh:
            with open(os.path.join(ROOT, META)) as fh:
                metas = json.load(fh)
            metas = metas if isinstance(metas, list) else [metas]
        meta = sources()
        meta["what"] = ("all runs" if not (a.bench or a.crossing) else
                        f"runs again of {', '.join(benches)} at {', '.join(x['name'] for x in crossings)}")
        with open(os.path.join(ROOT, META), "w") as fh:
            json.dump(metas + [meta], fh, indent=1)
        run_all(cfg, benches, crossings, results, a.jobs)
    report(cfg, results)


if __name__ == "__main__":
    main()
