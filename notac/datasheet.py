"""Reading a sign-off run for the datasheet: the figures that `signoff run` (or `signoff sim`)
leaves in its output folder, the rows and corners of the configuration, the worst figure of each
row at each corner, and which netlist each bench simulated.

A run folder holds spec/values.csv (one line a figure: row, where, value, unit, netlist), where
`where` is the corner, then any `--at` parameters as KEY=VALUE, then after a comma a note such as
"sigma of 4 samples"; spec/table.md (signoff's own table: Row is the row's `about`, and its
Status); and one folder a run under spec/BENCH/, each with the cells.spice that the run included
(a comment line before each subcircuit names the cell, with ", extracted by Magic" where the
cell's extraction stands in for its schematic).

Everything here raises on a missing file or a line it cannot read: a datasheet is never made from
half a run.
"""
import csv
import glob
import math
import os
import re
import tomllib
from dataclasses import dataclass, field

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(ValueError):
    """A run folder, a configuration or a table cannot give what the datasheet needs."""


@dataclass(frozen=True)
class Value:
    """One figure of one row at one place of a run."""
    row: str
    corner: str
    at: tuple = ()          # (("imb_ff", "-50"), ...) as printed
    note: str = ""          # e.g. "sigma of 4 samples"
    value: float = math.nan
    unit: str = ""
    netlist: str = ""

    @property
    def where(self):
        text = " ".join([self.corner] + [f"{k}={v}" for k, v in self.at])
        return f"{text}, {self.note}" if self.note else text


@dataclass
class Spec:
    """One [[spec]] row of a configuration."""
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = None    # None: every corner of the configuration
    samples: int = 0
    statistic: str = ""
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        lo, hi = self.min, self.max
        u = f" {self.unit}" if self.unit else ""
        if lo is not None and hi is not None:
            return f"{_num(lo)} to {_num(hi)}{u}"
        if lo is not None:
            return f">= {_num(lo)}{u}"
        if hi is not None:
            return f"<= {_num(hi)}{u}"
        return "none (reported)"


def _num(x):
    return f"{x:g}"


# ---- values.csv ----

def parse_where(text):
    """'tt imb_ff=-50, sigma of 4 samples' -> ('tt', (('imb_ff', '-50'),), 'sigma of 4 samples');
    a mismatch sample's own figure, 'tt imb_ff=-50 sample 3', -> ('tt', (('imb_ff', '-50'),),
    'sample 3'). Raises DatasheetError on an empty place, a parameter that is not KEY=VALUE or a
    sample without its number."""
    head, _, note = text.partition(",")
    note = note.strip()
    words = head.split()
    if len(words) >= 2 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise DatasheetError(f"place {text!r}: sample {words[-1]!r} is not a number")
        note = f"sample {int(words[-1])}" + (f", {note}" if note else "")
        words = words[:-2]
    elif words and words[-1] == "sample":
        raise DatasheetError(f"place {text!r}: a sample without its number")
    if not words:
        raise DatasheetError(f"empty place {text!r}")
    corner, params = words[0], []
    if "=" in corner:
        raise DatasheetError(f"place {text!r} does not start with a corner")
    for w in words[1:]:
        key, eq, val = w.partition("=")
        if not eq or not key or not val:
            raise DatasheetError(f"place {text!r}: {w!r} is not KEY=VALUE")
        params.append((key, val))
    return corner, tuple(params), note


def read_values(path):
    """All figures of spec/values.csv, in file order. Raises OSError when the file is missing and
    DatasheetError when its header differs, a line has another number of fields, a value is not a
    finite number, or it holds no figure at all."""
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header!r}, expected {VALUES_HEADER!r}")
        out = []
        for lineno, rec in enumerate(reader, 2):
            if not rec:
                continue
            if len(rec) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{lineno}: {len(rec)} fields, expected {len(VALUES_HEADER)}")
            row, where, text, unit, netlist = rec
            if not row:
                raise DatasheetError(f"{path}:{lineno}: no row name")
            try:
                value = float(text)
            except ValueError as exc:
                raise DatasheetError(f"{path}:{lineno}: value {text!r} is not a number") from exc
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{lineno}: value {text!r} is not finite")
            corner, at, note = parse_where(where)
            out.append(Value(row, corner, at, note, value, unit, netlist))
    if not out:
        raise DatasheetError(f"{path}: no figures")
    return out


# ---- the configuration ----

def read_config(path, root="."):
    """Corners, [[spec]] rows and [[bench]] entries of a signoff configuration and of every file it
    includes (paths relative to the project's root). Returns a dict with 'corners' (list of dicts
    in file order), 'specs' ({name: Spec}, in file order) and 'benches' ({name: dict})."""
    conf = {"corners": [], "specs": {}, "benches": {}, "cells": {}}
    _read_config(os.path.join(root, path), root, conf, set())
    if not conf["specs"]:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return conf


def _read_config(path, root, conf, seen):
    if path in seen:
        raise DatasheetError(f"{path} is included twice")
    seen.add(path)
    with open(path, "rb") as fh:
        try:
            data = tomllib.load(fh)
        except tomllib.TOMLDecodeError as exc:
            raise DatasheetError(f"{path}: {exc}") from exc
    inc = data.get("include", [])
    for name in [inc] if isinstance(inc, str) else inc:
        _read_config(os.path.join(root, name), root, conf, seen)
    conf["corners"] += data.get("corner", [])
    for b in data.get("bench", []):
        conf["benches"][b["name"]] = b
    for c in data.get("cell", []):
        conf["cells"][c["name"]] = c
    for s in data.get("spec", []):
        if "name" not in s or "figure" not in s or "." not in s["figure"]:
            raise DatasheetError(f"{path}: a [[spec]] without a name or a BENCH.NAME figure: {s!r}")
        if s["name"] in conf["specs"]:
            raise DatasheetError(f"{path}: row {s['name']} defined twice")
        conf["specs"][s["name"]] = Spec(
            name=s["name"], figure=s["figure"], min=s.get("min"), max=s.get("max"),
            unit=s.get("unit", ""), about=s.get("about", ""), stretch=bool(s.get("stretch", False)),
            corners=s.get("corners"), samples=int(s.get("samples", 0)),
            statistic=s.get("statistic", ""), at=s.get("at", {}))


# ---- margins and worst-of ----

def margin(value, spec):
    """Distance of a figure inside its row's limits, in the row's unit: positive when the figure
    meets the row, negative by how much it misses. None for a row with no limit."""
    sides = []
    if spec.min is not None:
        sides.append(value - spec.min)
    if spec.max is not None:
        sides.append(spec.max - value)
    return min(sides) if sides else None


def worst(values, spec):
    """The figure of `values` nearest to failing the row (least margin); for a row with no limit,
    the figure of largest magnitude. Ties keep the first. Raises DatasheetError on no values."""
    values = list(values)
    if not values:
        raise DatasheetError(f"row {spec.name}: no figure to pick a worst from")
    if spec.min is None and spec.max is None:
        return max(values, key=lambda v: abs(v.value))
    return min(values, key=lambda v: margin(v.value, spec))


def by_corner(values, spec):
    """{corner: [values of this row there]} in the order the corners first appear."""
    out = {}
    for v in values:
        if v.row == spec.name:
            out.setdefault(v.corner, []).append(v)
    return out


# ---- signoff's own table ----

def read_status(table_md):
    """{row's about text: status} from spec/table.md. Raises OSError on a missing file and
    DatasheetError on a table without the Row and Status columns or a row of another width."""
    with open(table_md) as fh:
        lines = [ln.rstrip("\n") for ln in fh if ln.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{table_md}: no table")
    cols = [c.strip() for c in lines[0].strip("|").split("|")]
    if "Row" not in cols or "Status" not in cols:
        raise DatasheetError(f"{table_md}: columns {cols}, no Row or Status")
    i_row, i_status = cols.index("Row"), cols.index("Status")
    out = {}
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(cols):
            raise DatasheetError(f"{table_md}: {len(cells)} columns in {ln!r}, header has {len(cols)}")
        out[cells[i_row]] = cells[i_status]
    return out


# ---- which netlist a bench simulated ----

# signoff names a cell's extraction by its maker: "extracted by Magic", or "extracted by the project"
# where the configuration's `extracted` names the project's own netlist (the merged extraction)
_CELL_COMMENT = re.compile(r"^\*\s+([A-Za-z_][\w$]*)(,\s*extracted by (\w+(?: \w+)*))?\s*$")


def cell_views(cells_spice):
    """{cell: 'extracted' or 'schematic'} from the comment that names each cell in a run's
    cells.spice; a cell's own subcells come without one, before or after its .subckt, and are not
    listed. Raises OSError on a missing file and DatasheetError when a .subckt comes before any
    naming comment or the file names no cell."""
    out = {}
    pending = None      # the comment just read, waiting for its .subckt
    section = False     # inside a named cell's text (its own subcells follow it unnamed)
    with open(cells_spice) as fh:
        for lineno, line in enumerate(fh, 1):
            m = _CELL_COMMENT.match(line.strip())
            if m:
                view = "extracted" if m.group(2) else "schematic"
                # a plain comment naming the cell just named as extracted (the extraction's own
                # header line) does not undo it
                if not (pending and pending == (m.group(1), "extracted") and view == "schematic"):
                    pending = (m.group(1), view)
                continue
            if line.lower().startswith(".subckt"):
                name = line.split()[1]
                if pending and pending[0] == name:
                    out.setdefault(name, pending[1])
                    section = True
                    pending = None
                elif not (pending or section):
                    raise DatasheetError(f"{cells_spice}:{lineno}: .subckt {name} before any naming comment")
    if not out:
        raise DatasheetError(f"{cells_spice}: no cell")
    return out


def bench_views(run_dir, bench):
    """{cell: view} over every run of `bench` in a sign-off run folder; a cell seen both ways is
    'mixed'. Raises DatasheetError when the bench has no run with a cells.spice."""
    files = sorted(glob.glob(os.path.join(run_dir, "spec", bench, "*", "cells.spice")))
    if not files:
        raise DatasheetError(f"{run_dir}: no run of bench {bench} with a cells.spice")
    out = {}
    for f in files:
        for cell, view in cell_views(f).items():
            out[cell] = view if out.get(cell, view) == view else "mixed"
    return out


def source_text(views, drawn=("notac_core",)):
    """Words for a datasheet row: which drawn cell came from its extraction, the rest schematic."""
    ext = [c for c in drawn if views.get(c) == "extracted"]
    mixed = [c for c, v in views.items() if v == "mixed"]
    if mixed:
        return "mixed: " + ", ".join(mixed) + " extracted in some runs only"
    if ext:
        return "extracted " + ", ".join(ext) + "; other blocks schematic"
    return "schematic"


# ---- generated sections of a hand-written file ----

def replace_between(text, begin, end, new):
    """text with what lies between the lines `begin` and `end` replaced by `new`. Raises
    DatasheetError when either marker is missing, repeated or out of order."""
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"markers {begin!r} / {end!r} must each appear once")
    a = text.index(begin) + len(begin)
    b = text.index(end)
    if b < a:
        raise DatasheetError(f"marker {end!r} comes before {begin!r}")
    return text[:a] + "\n" + new.rstrip("\n") + "\n" + text[b:]


# ---- a run not yet finished: figures from the records of the runs that have ----

def parse_run_folder(name, corners, keys):
    """A run folder's name as signoff makes it, 'tt_imb_ff_-50_sample_1' or 'slow_cold_vdd_3.0',
    back into (corner, at, note), given the configuration's corner names and the `at` keys that
    can appear. Raises DatasheetError on a name that does not parse."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")), key=len, default=None)
    if corner is None:
        raise DatasheetError(f"run folder {name!r} starts with no corner of {corners}")
    rest = name[len(corner):]
    at, note = [], ""
    while rest:
        m = re.match(r"_sample_(\d+)$", rest)
        if m:
            note = f"sample {m.group(1)}"
            break
        key = max((k for k in keys if rest.startswith(f"_{k}_")), key=len, default=None)
        if key is None:
            raise DatasheetError(f"run folder {name!r}: cannot read {rest!r}")
        m = re.match(rf"_{re.escape(key)}_(-?[0-9.]+(?:e-?[0-9]+)?)", rest)
        if not m:
            raise DatasheetError(f"run folder {name!r}: no value after {key}")
        at.append((key, m.group(1)))
        rest = rest[m.end():]
    return corner, tuple(at), note


def read_printed(text):
    """{name: value} from the lines 'name = number' that a bench or its post script prints. Raises
    DatasheetError on a repeated name or a value that is not a finite number."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if not m:
            continue
        name, text_v = m.groups()
        try:
            v = float(text_v)
        except ValueError as exc:
            raise DatasheetError(f"{name} = {text_v!r} is not a number") from exc
        if not math.isfinite(v):
            raise DatasheetError(f"{name} = {text_v!r} is not finite")
        if name in out:
            raise DatasheetError(f"{name} printed twice")
        out[name] = v
    return out


# ---- the crossing runs (tools/crossings.py, build/crossings/results.json) ----

def crossing_points(results, corners, bench, figure):
    """Points of one block figure over the crossing runs: [(kind, cond, values)], kind 'crossing'
    for a crossing run and 'base' for the corner run it started from (each base once), cond a
    dict with process, vdd and temp. A base run's condition is its corner's with its --at values.
    `corners` is the configuration's list of corner dicts. Runs without the figure are left out;
    a run that names an unknown corner or an --at that is not KEY=VALUE raises DatasheetError."""
    by_name = {c["name"]: c for c in corners}
    out, seen = [], set()
    for key, r in results.items():
        if r.get("bench") != bench:
            continue
        vals = (r.get("figures") or {}).get(figure)
        if r.get("rc") == 0 and vals:
            c = r["cond"]
            out.append(("crossing", {k: c[k] for k in ("process", "vdd", "temp")}, list(vals)))
        base = r.get("base") or {}
        bvals = (base.get("figures") or {}).get(figure)
        if not bvals or base.get("key") in seen:
            continue
        seen.add(base.get("key"))
        m = re.search(r"--corner\s+(\S+)", base.get("command", ""))
        if not m or m.group(1) not in by_name:
            raise DatasheetError(f"crossing {key}: base run names no known corner: {base.get('command')!r}")
        c = by_name[m.group(1)]
        cond = {"process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"])}
        for at in re.findall(r"--at\s+(\S+)", base["command"]):
            k, eq, v = at.partition("=")
            if not eq or k not in ("vdd", "temp"):
                raise DatasheetError(f"crossing {key}: base run's --at {at!r} is not vdd= or temp=")
            cond[k] = float(v)
        out.append(("base", cond, list(bvals)))
    return out
