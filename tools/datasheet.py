#!/usr/bin/env python3
"""Generated parts of the datasheet, from one sign-off run's output folders.

Usage (`make datasheet`):
  python3 tools/datasheet.py --run build/datasheet/notac --core build/datasheet/notac_core \
      [--crossings build/crossings/results.json] --name "RUN NAME" [--doc doc/datasheet.md] \
      [--readme README.md] [--png doc]

--run is the output folder of `signoff run signoff/notac.toml` (spec/values.csv, spec/table.md and
the run folders under spec/), --core that of signoff/notac_core.toml. It rewrites, between their
markers, the row table and the figure captions of the datasheet and the results table of the
README, and draws the PNGs: the transfer curve and nonlinearity (linearity bench), one conversion
(channel bench), the main figures against corner, and, with --crossings, the block figures against
temperature and supply (tools/crossings.py). It stops with an error when a file it needs is
missing or garbled: no part is written from half a run.
"""
import argparse
import importlib.util
import json
import glob
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.getcwd())
from notac import datasheet as ds  # noqa: E402
from notac import held, linearity  # noqa: E402

ME = "tools/datasheet.py"
CORNER_ORDER = ["tt", "slow_cold", "fast_hot"]
CORNER_COLOR = {"tt": "tab:blue", "slow_cold": "tab:cyan", "fast_hot": "tab:red"}
PROCESS_COLOR = {"tt": "tab:blue", "ss": "tab:cyan", "ff": "tab:red", "sf": "tab:green", "fs": "tab:olive"}
WIDTH_IN, DPI = 7.0, 100   # 700 px wide
NUDGE = {"ss": -4, "sf": -2, "tt": 0, "fs": 2, "ff": 4}   # C, so that processes at one temperature stay apart


def _load_post(path):
    """The constants of a bench's post script (its order of inputs), read from the script itself."""
    spec = importlib.util.spec_from_file_location(os.path.basename(path)[:-3], path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _save(fig, path):
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def _fmt(x):
    if x == 0:
        return "0"
    a = abs(x)
    if a >= 100:
        return f"{x:.1f}"
    if a >= 10:
        return f"{x:.2f}"
    if a >= 1:
        return f"{x:.3f}"
    return f"{x:.4g}"


def _at_text(v):
    bits = [f"{k} {val}" for k, val in v.at]
    if v.note:
        bits.append(v.note)
    return ", ".join(bits)


def _pending(path):
    """{key: reason} of signoff/pending (the project's list of open items)."""
    out = {}
    with open(path) as fh:
        for line in fh:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                out[key] = reason.strip()
    return out


class Run:
    """One configuration's sign-off output: its figures, signoff's statuses and its configuration."""

    def __init__(self, folder, config, label, partial=False, root="."):
        self.folder = folder
        self.label = label
        self.conf = ds.read_config(config, root)
        self.missing = ""
        self.unfinished = []
        self.corners = [c["name"] for c in self.conf["corners"]]
        self._views = {}
        try:
            self.values = ds.read_values(os.path.join(folder, "spec", "values.csv"))
            self.status = ds.read_status(os.path.join(folder, "spec", "table.md"))
        except FileNotFoundError as exc:
            if not partial:
                raise
            self.values, self.status = [], {}
            self.missing = f"the run had not written {os.path.relpath(exc.filename)}"
            self.values, self.unfinished = self._from_records()

    def _from_records(self):
        """A run not yet finished: the figures that each bench's own post script prints from the
        records of the runs that have reached their end (signoff has judged none of them)."""
        out, unfinished = [], []
        keys = sorted({k for s in self.conf["specs"].values() for k in s.at})
        for bench, b in self.conf["benches"].items():
            if "post" not in b:
                continue
            for folder in sorted(glob.glob(os.path.join(self.folder, "spec", bench, "*", ""))):
                name = os.path.basename(os.path.dirname(folder))
                corner, at, note = ds.parse_run_folder(name, self.corners, keys)
                env = dict(os.environ, SIGNOFF_DIR=folder, ROOT=os.getcwd())
                r = subprocess.run(b["post"].split(), env=env, capture_output=True, text=True)
                if r.returncode == 0:
                    figs = ds.read_printed(r.stdout)
                elif bench == "channel" and os.path.exists(os.path.join(folder, "pre_wave.txt")):
                    # the pre-trim conversion's record alone, read as benches/channel_post.py reads it
                    post = _load_post("benches/channel_post.py")
                    pre = held.read_wave(os.path.join(folder, "pre_wave.txt"), needed=("vout", "vrefout", "drdy"))
                    figs = {"offset_pretrim_mv": 1000 * held.held_after_ready(pre, post.READ_DELAY, count=1)[0]}
                    unfinished.append(f"{bench} {name} (pre-trim record only)")
                else:
                    unfinished.append(f"{bench} {name}")
                    continue
                for s in self.conf["specs"].values():
                    fb, _, fname = s.figure.partition(".")
                    if fb != bench or fname not in figs:
                        continue
                    # a mismatch row takes the sample runs, any other row the nominal ones
                    if bool(s.samples) != note.startswith("sample"):
                        continue
                    out.append(ds.Value(s.name, corner, at, note, figs[fname], s.unit, "records"))
        return out, unfinished
        self._views = {}

    def source(self, spec):
        bench = spec.bench
        b = self.conf["benches"].get(bench)
        if b is None:
            return "no bench"
        if "deck" not in b and "cell" not in b:
            return "logic flow (no analog netlist)"
        if bench not in self._views:
            self._views[bench] = ds.bench_views(self.folder, bench)
        return ds.source_text(self._views[bench])


# ---- the row table ----

def row_table(runs, pending, name):
    corners = CORNER_ORDER
    head = ("| Row | Limit | " + " | ".join(corners) + " | Least margin | signoff's status | Bench: netlist |\n"
            "|---|---|" + "---|" * len(corners) + "---|---|---|\n")
    lines = []
    for run in runs:
        for spec in run.conf["specs"].values():
            per = ds.by_corner(run.values, spec)
            allowed = spec.corners or run.corners
            cells, worsts = [], []
            for c in corners:
                if c not in run.corners or c not in allowed:
                    cells.append("-")
                    continue
                vals = per.get(c, [])
                if not vals:
                    cells.append("no figure")
                    continue
                w = ds.worst(vals, spec)
                worsts.append(w)
                extra = _at_text(w)
                many = f"; worst of {len(vals)}" if len(vals) > 1 else ""
                cells.append(_fmt(w.value) + (f" ({extra}{many})" if extra or many else ""))
            label = spec.name + (" (stretch)" if spec.stretch else "") + \
                (f" ({run.label})" if run is not runs[0] else "")
            if worsts:
                w = ds.worst(worsts, spec)
                m = ds.margin(w.value, spec)
                marg = "-" if m is None else f"{_fmt(m)} {spec.unit}".strip() + f" ({w.corner})"
                status = (run.status.get(spec.about, "not in signoff's table") if not run.missing else
                          "not judged: read by the bench's post script from the records of the runs "
                          "that had finished")
                src = f"{spec.bench}: {run.source(spec)}"
            else:
                marg = "-"
                key = f"{run.label}:spec:{spec.name}"
                if key in pending:
                    status = "not run: " + pending[key]
                elif run.missing:
                    status = "no figure yet (run not finished)"
                else:
                    status = "no figure in this run"
                try:
                    src = f"{spec.bench}: {run.source(spec)}"
                except ds.DatasheetError:
                    src = spec.bench
            lines.append(f"| {label} | {spec.limit_text()} | " + " | ".join(cells) +
                         f" | {marg} | {status} | {src} |")
    intro = (f"Generated by `make datasheet` ({ME}) from the {name}: the output folders of "
             "`signoff run signoff/notac.toml` and of `signoff run signoff/notac_core.toml` (spec/values.csv, "
             "spec/table.md and the run folders). Each "
             "corner's cell is the worst figure there (least margin; largest magnitude for a row without "
             "a limit), with the condition it was found at; the least margin is over the corners, in the "
             "row's unit; the status is signoff's own where it had judged the row (a configuration of kind models words every figure as "
             "on the schematic, whatever its cells). The last column names the bench and the netlist it "
             "simulated, read from each run's cells.spice. Do not edit by hand.\n\n")
    for run in runs:
        if run.missing:
            intro += (f"**The run of {run.label} had not finished** when this table was generated "
                      f"({run.missing}). Its figures here are those that the benches' own post scripts "
                      "print from the records of the runs that had reached their end; signoff had judged "
                      "none of them, and a row with no post script (the deck's own printed figures, the "
                      "command benches) has no figure. ")
            if run.unfinished:
                intro += "Runs without a complete record: " + ", ".join(run.unfinished) + ". "
            intro += "\n\n"
    return intro + head + "\n".join(lines) + "\n"


# ---- the PNGs ----

def plot_transfer(run, out, partial=False):
    post = _load_post("benches/linearity_post.py")
    fig, ax = plt.subplots(1, 2, figsize=(WIDTH_IN, 2.9))
    found = []
    for c in CORNER_ORDER:
        path = os.path.join(run.folder, "spec", "linearity", c, "lin_wave.txt")
        if not os.path.exists(path):
            if partial:
                continue
            raise ds.DatasheetError(f"no linearity record at {c}: {path}")
        wave = held.read_wave(path, needed=("vout", "vrefout", "drdy"))
        y = np.array(held.held_after_ready(wave, 10e-6, count=len(post.DC_FF)))
        x = np.array([d / post.FF_PER_G for d in post.DC_FF])
        inl, a, b, res = linearity.inl_pct(x, y, post.X_FS_G)
        i = np.argsort(x)
        ax[0].plot(x[i], 1000 * y[i], "o-", ms=3, lw=1, color=CORNER_COLOR[c], label=f"{c}: {b:.4f} V/g")
        ax[1].plot(x[i], 1000 * res[i], "o-", ms=3, lw=1, color=CORNER_COLOR[c], label=f"{c}: {inl:.3f} %FS")
        found.append(c)
    if not found:
        plt.close(fig)
        raise ds.DatasheetError(f"no linearity record under {run.folder}/spec/linearity")
    lim = 0.005 * 0.5 * 1000  # 0.5 % of the 0.5 V full scale, in mV
    ax[1].axhline(lim, color="k", lw=0.8, ls="--")
    ax[1].axhline(-lim, color="k", lw=0.8, ls="--", label="limit +-2.5 mV")
    ax[0].set_xlabel("input (g)")
    ax[0].set_ylabel("VOUT - VREFOUT (mV)")
    ax[1].set_xlabel("input (g)")
    ax[1].set_ylabel("residual from best-fit line (mV)")
    ax[0].legend(fontsize=7)
    ax[1].legend(fontsize=7, loc="lower right")
    for a_ in ax:
        a_.grid(alpha=0.3)
    if not found:
        plt.close(fig)
        raise ds.DatasheetError(f"no linearity record under {run.folder}/spec/linearity")
    fig.suptitle("Transfer and nonlinearity, N = 24 (linearity bench, extracted core)", fontsize=9)
    fig.tight_layout()
    _save(fig, out)
    return found


def plot_conversion(run, out, where="tt_imb_ff_-50"):
    """The +2.5 g conversion (frame 2) of the calibrated channel run."""
    path = os.path.join(run.folder, "spec", "channel", where, "cal_wave.txt")
    w = held.read_wave(path, needed=("vout", "vrefout", "drdy", "xch.out", "x", "busy"))
    # drdy rises once a frame after the search: at rest, at +2.5 g, at -2.5 g (benches/channel_post.py)
    edges = held.rising_edges(w["time"], w["drdy"], 0.6)
    if len(edges) != 3:
        raise ds.DatasheetError(f"{path}: {len(edges)} rising edges of drdy, expected the three frames")
    e = edges[1]                        # frame 2, dC = +100 fF
    t0, t1 = e - 62e-6, e + 30e-6
    keep = (w["time"] >= t0) & (w["time"] <= t1)
    t = (w["time"][keep] - e) * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(WIDTH_IN, 4.2), sharex=True)
    ax[0].plot(t, w["xch.out"][keep], lw=0.6, color="tab:blue", label="OUT (OTA)")
    ax[0].plot(t, w["x"][keep], lw=0.6, color="tab:gray", label="X (bridge node)")
    ax[0].set_ylabel("V")
    ax[0].legend(fontsize=7, loc="lower left")
    d = 1000 * (w["vout"][keep] - w["vrefout"][keep])
    ax[1].plot(t, d, lw=0.9, color="tab:red")
    ax[1].set_ylabel("VOUT - VREFOUT\n(mV)", fontsize=8)
    ax[2].plot(t, w["drdy"][keep], lw=0.9, color="k")
    ax[2].set_ylabel("drdy (V)")
    ax[2].set_xlabel("time from drdy (us)")
    for a_ in ax:
        a_.grid(alpha=0.3)
    held_v = held.held_at(w, e + 20e-6)
    fig.suptitle(f"One conversion at +2.5 g, N = 24, tt, imb -50 fF (channel bench, extracted core): "
                 f"held {1000 * held_v:.1f} mV", fontsize=9)
    fig.tight_layout()
    _save(fig, out)
    return held_v


def plot_pretrim(run, out, where="tt_imb_ff_-50"):
    """The pre-trim conversion (trim at mid-code, sensor at rest) of a channel run: the record that
    a run leaves first, drawn where the calibrated record is missing."""
    post = _load_post("benches/channel_post.py")
    path = os.path.join(run.folder, "spec", "channel", where, "pre_wave.txt")
    w = held.read_wave(path, needed=("vout", "vrefout", "drdy"))
    edges = held.rising_edges(w["time"], w["drdy"], 0.6)
    if len(edges) != 1:
        raise ds.DatasheetError(f"{path}: {len(edges)} rising edges of drdy, expected one conversion")
    e = edges[0]
    keep = (w["time"] >= e - 62e-6) & (w["time"] <= e + 30e-6)
    t = (w["time"][keep] - e) * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(WIDTH_IN, 3.0), sharex=True)
    ax[0].plot(t, 1000 * (w["vout"][keep] - w["vrefout"][keep]), lw=0.9, color="tab:red")
    ax[0].set_ylabel("VOUT - VREFOUT\n(mV)", fontsize=8)
    ax[1].plot(t, w["drdy"][keep], lw=0.9, color="k")
    ax[1].set_ylabel("drdy (V)")
    ax[1].set_xlabel("time from drdy (us)")
    for a_ in ax:
        a_.grid(alpha=0.3)
    held_v = held.held_at(w, e + post.READ_DELAY)
    fig.suptitle(f"Pre-trim conversion at rest, N = 24, tt, imb -50 fF, trim 32 (channel bench, extracted "
                 f"core): held {1000 * held_v:.1f} mV", fontsize=8)
    fig.tight_layout()
    _save(fig, out)
    return held_v


MAIN = [("span", "span"), ("offset_cal", "offset after calibration"), ("nonlinearity", "nonlinearity"),
        ("gain_ratio", "gain N=48 / N=24"), ("noise", "noise (estimate)"),
        ("pm_integrating", "PM integrating"), ("pm_autozero", "PM auto-zero"),
        ("supply_current", "AVDD current")]


def plot_corners(run, out):
    conds = {c["name"]: c for c in run.conf["corners"]}
    fig, axs = plt.subplots(2, 4, figsize=(WIDTH_IN, 4.0))
    for ax, (name, title) in zip(axs.flat, MAIN):
        spec = run.conf["specs"][name]
        per = ds.by_corner(run.values, spec)
        if not per:
            raise ds.DatasheetError(f"no figure of row {name} in {run.folder}")
        xs = [c for c in CORNER_ORDER if c in run.corners]
        for i, c in enumerate(xs):
            vals = [v.value for v in per.get(c, [])]
            if vals:
                ax.plot([i] * len(vals), vals, "o", ms=3.5, color=CORNER_COLOR[c], alpha=0.75)
        for lim in (spec.min, spec.max):
            if lim is not None:
                ax.axhline(lim, color="k", lw=0.8, ls="--")
        ax.set_xticks(range(len(xs)))
        ax.set_xticklabels([f"{c}\n{conds[c]['vdd']} V\n{conds[c]['temp']} C" for c in xs], fontsize=6)
        ax.set_xlim(-0.5, len(xs) - 0.5)
        ax.set_title(f"{title} ({spec.unit})" if spec.unit else title, fontsize=8)
        ax.tick_params(axis="y", labelsize=7)
        ax.grid(alpha=0.3)
    fig.suptitle("Main figures at each corner (every figure of the run; dashed: the row's limit)", fontsize=9)
    fig.tight_layout()
    _save(fig, out)


CROSS = [("noise", "noise_mg", "noise estimate (mg rms)", 0.5, None),
         ("ota_loop", "pm_int_deg", "PM integrating (deg)", 60, None),
         ("ota_loop", "pm_az_deg", "PM auto-zero (deg)", 60, None),
         ("ota_dc", "dc_gain_min_db", "OTA DC gain (dB)", 80, None)]


def read_crossings(path):
    with open(path) as fh:
        data = json.load(fh)
    if not isinstance(data, dict) or not data:
        raise ds.DatasheetError(f"{path}: no crossing runs")
    return data


def plot_crossings(run, crossings, out):
    """Block figures against temperature: the sign-off corners of this run (open markers), the
    crossing runs and the corner runs they started from (filled); marker by AVDD, colour by MOS
    process. Returns the crossing runs that gave no figure."""
    conds = {c["name"]: c for c in run.conf["corners"]}
    fig, axs = plt.subplots(1, 4, figsize=(WIDTH_IN, 2.6))
    marker = {3.0: "v", 3.3: "o", 3.6: "^"}
    for ax, (bench, fig_name, title, lo, hi) in zip(axs, CROSS):
        spec = [s for s in run.conf["specs"].values() if s.figure == f"{bench}.{fig_name}"][0]
        for c in CORNER_ORDER:
            for v in ds.by_corner(run.values, spec).get(c, []):
                cond = conds[c]
                ax.plot(cond["temp"] + NUDGE[cond["process"]], v.value, marker.get(cond["vdd"], "s"), ms=7, mfc="none",
                        color=PROCESS_COLOR[cond["process"]])
        for kind, cond, vals in ds.crossing_points(crossings, run.conf["corners"], bench, fig_name):
            ax.plot([cond["temp"] + NUDGE[cond["process"]]] * len(vals), vals, marker.get(float(cond["vdd"]), "s"), ms=4,
                    color=PROCESS_COLOR[cond["process"]])
        for lim in (lo, hi):
            if lim is not None:
                ax.axhline(lim, color="k", lw=0.8, ls="--")
        ax.set_title(title, fontsize=8)
        ax.set_xlabel("temperature (C)", fontsize=7)
        ax.set_xticks([-40, 27, 85])
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    handles = [plt.Line2D([], [], ls="", marker=m, color="k", label=f"AVDD {v} V") for v, m in marker.items()]
    handles += [plt.Line2D([], [], ls="", marker="s", color=PROCESS_COLOR[p], label=p) for p in ("tt", "ss", "ff")]
    fig.legend(handles=handles, fontsize=6, ncol=6, loc="lower center")
    fig.suptitle("Against temperature and supply (open: this run's corners; filled: crossing runs)", fontsize=9)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    _save(fig, out)
    return sorted(k for k, r in crossings.items() if r.get("bench") in {b for b, *_ in CROSS}
                  and (r.get("rc") != 0 or not r.get("figures")))


# ---- main ----

ROWS_BEGIN = "<!-- datasheet:rows begin: generated by tools/datasheet.py (make datasheet); do not edit -->"
ROWS_END = "<!-- datasheet:rows end -->"
FIGS_BEGIN = "<!-- datasheet:figures begin: generated by tools/datasheet.py (make datasheet); do not edit -->"
FIGS_END = "<!-- datasheet:figures end -->"
README_BEGIN = "<!-- readme:results begin: generated by tools/datasheet.py (make datasheet); do not edit -->"
README_END = "<!-- readme:results end -->"


CAPTIONS = {
    "transfer": ("Transfer and nonlinearity",
                 "Transfer curve and its residuals from the best-fit line at N = 24: the nine held values of "
                 "the linearity bench (trim forced to mid-code, imb 0) at {lin_corners}, read as "
                 "the bench's post script reads them (10 us after each drdy); the bench's OTA, C1, Cf and "
                 "switches are the extracted core, every other block its schematic. The legend gives each "
                 "corner's slope and nonlinearity, the dashed lines the row's 0.5 %FS (2.5 mV)."),
    "conversion": ("One conversion",
                   "One conversion of the calibrated channel run at tt, imb -50 fF (channel bench, extracted "
                   "core, other blocks schematic, logic in d_cosim): frame 2, the sensor at +2.5 g. OUT "
                   "steps once a period while the 24 rising edges are integrated, the sample-and-hold takes "
                   "it at the end, and drdy marks the held value valid ({held}, read 20 us after drdy rises "
                   "as the channel bench reads it). The deck writes its record at 1 us steps (`linearize`), "
                   "so OUT's two half-periods are sampled, not resolved."),
    "corners": ("Main figures at each corner",
                "Each main figure at the three sign-off corners, every figure of the run (both imbalances, "
                "the mismatch samples at tt for the offset), with the row's limit dashed; the channel, "
                "linearity, gain, ota_loop and noise benches hold the extracted core. Process, supply and "
                "temperature move together from corner to corner, as the specification's corners set them; "
                "the supply current row is held at tt only."),
    "crossings": ("Against temperature and supply",
                  "Block figures against temperature and AVDD: the noise estimate and the OTA loop's phase "
                  "margins (on the extracted core) and the OTA's DC gain (schematic), at the three sign-off "
                  "corners (open markers, this run) and at the crossing runs of `make crossings` and the corner runs "
                  "they start from (filled, "
                  "{cross_from}; \"Block benches at the crossings of the specification's ranges\" in doc/results/). The channel, linearity and gain benches were not "
                  "run at the crossings.{cross_missing}"),
}


PRETRIM_CAPTION = ("The pre-trim conversion of the channel run at tt, imb -50 fF (channel bench, extracted "
                   "core, other blocks schematic, logic in d_cosim), drawn because that run left no calibrated "
                   "record: trim forced to mid-code (32), the sensor at rest, N = 24, so the held value is the "
                   "offset before trim ({held}, read 20 us after drdy rises as the channel bench reads it). "
                   "The record holds VOUT, VREFOUT and drdy only, at 1 us steps.")


def figures_text(name, drawn, notes):
    """Captions of the plots drawn; for a plot not drawn, why not."""
    rel = lambda p: os.path.relpath(p, "doc")  # noqa: E731
    t = [f"Drawn by `make datasheet` ({ME}) from the {name}. Do not edit by hand.\n"]
    for key, (title, words) in CAPTIONS.items():
        if key == "conversion" and notes.get("pretrim"):
            words = PRETRIM_CAPTION
        if key in drawn:
            t.append(f"![{title}]({rel(drawn[key])})\n")
            t.append(words.format(**notes) + "\n")
        else:
            t.append(f"{title}: not drawn ({notes.get('why_' + key, 'no input')}).\n")
    t.append("The drawn core's layout is doc/notac_core_layout.png (`make layout-png`, below). The "
             "model's noise against N is made by `make noise-sweep` and lands in [doc/results/](results/) "
             "(a table and a PNG); it is not drawn here.\n")
    return "\n".join(t)


def readme_table(runs, name):
    """The README's short table: each row's worst figure over the corners, with where."""
    lines = [f"Generated by `make datasheet` ({ME}) from the {name}; the full table, per corner, is in "
             "the [datasheet](doc/datasheet.md). Do not edit by hand.\n",
             "| row | limit | worst figure (where) | status |", "|---|---|---|---|"]
    for run in runs:
        if run.missing:
            lines.append(f"| every row of {run.label} | | no figure: {run.missing} | |")
        for spec in run.conf["specs"].values():
            vals = [v for v in run.values if v.row == spec.name]
            if not vals:
                continue
            w = ds.worst(vals, spec)
            status = ("not judged (run not finished): read by the bench's post script" if run.missing
                      else run.status.get(spec.about, "not in signoff's table"))
            lines.append(f"| {spec.name}{' (stretch)' if spec.stretch else ''} | {spec.limit_text()} | "
                         f"{_fmt(w.value)} {spec.unit} ({w.where}) | {status} |")
    return "\n".join(lines) + "\n"


def _crossings_from(path):
    """Words naming a crossing run, from the sources.json that tools/crossings.py writes beside it."""
    src = os.path.join(os.path.dirname(path), "sources.json")
    if not os.path.exists(src):
        return "a run of make crossings"
    with open(src) as fh:
        s = json.load(fh)
    calls = s if isinstance(s, list) else [s]
    if not calls or not all(isinstance(c, dict) and "started" in c for c in calls):
        raise ds.DatasheetError(f"{src}: no start time of a crossing run")
    starts = sorted(c["started"] for c in calls)
    commits = ", ".join(dict.fromkeys(c.get("commit", "?") for c in calls))
    when = starts[0] if len(starts) == 1 else f"{starts[0]} to {starts[-1]}"
    return f"runs started {when} from commits {commits}"


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--run", required=True, help="output folder of signoff run signoff/notac.toml")
    p.add_argument("--core", help="output folder of signoff run signoff/notac_core.toml")
    p.add_argument("--crossings", help="build/crossings/results.json of make crossings")
    p.add_argument("--name", required=True, help="the run's name as the datasheet gives it")
    p.add_argument("--partial", action="store_true",
                   help="a run not yet finished: rows without a figure and plots without a record are "
                        "written as such, with the reason, instead of stopping")
    p.add_argument("--root", default=".",
                   help="the source tree that the run ran (its signoff/*.toml and signoff/pending)")
    p.add_argument("--doc", default="doc/datasheet.md")
    p.add_argument("--readme", default="README.md")
    p.add_argument("--png", default="doc")
    a = p.parse_args(argv)

    runs = [Run(a.run, "signoff/notac.toml", "notac", a.partial, a.root)]
    if a.core:
        runs.append(Run(a.core, "signoff/notac_core.toml", "notac_core", a.partial, a.root))
    pending = _pending(os.path.join(a.root, "signoff/pending"))

    drawn, notes = {}, {"held": "", "cross_from": "", "cross_missing": "", "lin_corners": ""}

    def conversion(f):
        try:
            notes["held"] = f"{1000 * plot_conversion(runs[0], f):.1f} mV"
        except FileNotFoundError:
            if not a.partial:
                raise
            notes["held"] = f"{1000 * plot_pretrim(runs[0], f):.1f} mV"
            notes["pretrim"] = True

    jobs = [("transfer", lambda f: notes.update(lin_corners=", ".join(plot_transfer(runs[0], f, a.partial)))),
            ("conversion", lambda f: conversion(f)),
            ("corners", lambda f: plot_corners(runs[0], f))]
    if a.crossings:
        def cross(f):
            miss = plot_crossings(runs[0], read_crossings(a.crossings), f)
            notes["cross_from"] = _crossings_from(a.crossings)
            if miss:
                notes["cross_missing"] = (" Crossing runs without a figure here (failed or not run): "
                                          + ", ".join(miss) + ".")
        jobs.append(("crossings", cross))
    else:
        notes["why_crossings"] = "no crossing results were given"
    for key, job in jobs:
        path = os.path.join(a.png, f"datasheet_{key}.png")
        try:
            job(path)
            drawn[key] = path
        except (OSError, ds.DatasheetError, held.WaveError, KeyError) as exc:
            if not a.partial:
                raise
            notes["why_" + key] = f"{type(exc).__name__}: {exc}"
            print(f"not drawn: {key}: {exc}")
            if os.path.exists(path):
                os.remove(path)

    with open(a.doc) as fh:
        doc = fh.read()
    doc = ds.replace_between(doc, ROWS_BEGIN, ROWS_END, row_table(runs, pending, a.name))
    doc = ds.replace_between(doc, FIGS_BEGIN, FIGS_END, figures_text(a.name, drawn, notes))
    with open(a.doc, "w") as fh:
        fh.write(doc)
    print(f"wrote {a.doc}")
    if a.readme:
        with open(a.readme) as fh:
            text = fh.read()
        text = ds.replace_between(text, README_BEGIN, README_END, readme_table(runs, a.name))
        with open(a.readme, "w") as fh:
            fh.write(text)
        print(f"wrote {a.readme}")


if __name__ == "__main__":
    main()
