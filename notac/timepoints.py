"""Where a channel transient's timepoints go: a count per tick of the excitation period.

Input is one run's raw time vector (ngspice `wrdata` without `linearize`, so each row is one
accepted timepoint) with the controls at the channel's inputs (l_exc, l_az, ...). The logic's
outputs change just after a rising edge of its 8 MHz clock (62.5 ns + k x 125 ns); a period is 16
ticks and EXP rises on its tick 2. Each EXP rise therefore places one period: it starts on the
clock edge two ticks before the edge that EXP follows. Every timepoint inside a period is counted
against its tick, and split into the first `window` after the tick's clock edge (where the edge
windows of the bench rig put their breakpoints) and the rest of the tick.

    python3 -m notac.timepoints RAW.txt [T_FROM [T_TO]]   prints the table (Markdown)
"""
import sys

import numpy as np

from notac import held

TICK = 125e-9
FIRST_EDGE = 62.5e-9
TICKS_A_PERIOD = 16
EXC_TICK = 2


def period_starts(t, exc, threshold=0.6, tick=TICK, first_edge=FIRST_EDGE):
    """Start of each excitation period: the clock edge EXC_TICK ticks before the edge that each
    rise of `exc` follows."""
    rises = held.rising_edges(t, exc, threshold)
    edge = first_edge + tick * np.floor((rises - first_edge) / tick + 1e-6)
    return edge - EXC_TICK * tick


def count(t, exc, controls=None, window=8e-9, t_from=None, t_to=None, threshold=0.6,
          tick=TICK, first_edge=FIRST_EDGE):
    """Count the timepoints of `t` (seconds, increasing) per tick of the period.

    Returns a dict: 'periods' (number of whole periods counted), 'edge' and 'rest' (mean
    timepoints a period in each tick's first `window` and in the rest of it, arrays of 16),
    'outside' (timepoints between t_from and t_to that fall in no period), 'total' and
    'switching' (for each tick, the names of `controls`, a {name: array}, that cross `threshold`
    within `window` of its clock edge in any period). Raises WaveError where no period is found or
    where periods overlap."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.diff(t) > 0):
        raise held.WaveError("the time vector must be one increasing row of two or more points")
    lo = t[0] if t_from is None else t_from
    hi = t[-1] if t_to is None else t_to
    starts = period_starts(t, exc, threshold, tick, first_edge)
    length = TICKS_A_PERIOD * tick
    starts = starts[(starts >= lo - 1e-12) & (starts + length <= hi + 1e-12)]
    if len(starts) == 0:
        raise held.WaveError("no whole excitation period between the given times")
    if np.any(np.diff(starts) < length - 1e-12):
        raise held.WaveError("excitation periods overlap: the EXP rises are closer than a period")
    sel = t[(t >= lo) & (t <= hi)]
    edge = np.zeros(TICKS_A_PERIOD)
    rest = np.zeros(TICKS_A_PERIOD)
    inside = 0
    for s in starts:
        pts = sel[(sel >= s) & (sel < s + length)]
        inside += len(pts)
        k = np.floor((pts - s) / tick + 1e-9).astype(int)
        k = np.clip(k, 0, TICKS_A_PERIOD - 1)
        into = pts - s - k * tick
        np.add.at(edge, k[into < window], 1)
        np.add.at(rest, k[into >= window], 1)
    switching = [set() for _ in range(TICKS_A_PERIOD)]
    for name, v in (controls or {}).items():
        v = np.asarray(v, dtype=float)
        crossings = np.concatenate([held.rising_edges(t, v, threshold),
                                    held.rising_edges(t, -v, -threshold)])
        for c in crossings:
            i = np.searchsorted(starts, c, side="right") - 1
            if i < 0 or c >= starts[i] + length:
                continue
            k = int(np.floor((c - starts[i]) / tick + 1e-9))
            if c - starts[i] - k * tick < window:
                switching[k].add(name)
    n = len(starts)
    return {"periods": n, "edge": edge / n, "rest": rest / n, "outside": len(sel) - inside,
            "total": len(sel), "switching": switching}


def table(result):
    """A Markdown table of count()'s result."""
    lines = ["| tick | edge window | rest of tick | all | controls switching |", "|---|---|---|---|---|"]
    for k in range(TICKS_A_PERIOD):
        e, r = result["edge"][k], result["rest"][k]
        names = ", ".join(sorted(result["switching"][k])) or "-"
        lines.append(f"| {k} | {e:.1f} | {r:.1f} | {e + r:.1f} | {names} |")
    e, r = result["edge"].sum(), result["rest"].sum()
    lines.append(f"| period | {e:.1f} | {r:.1f} | {e + r:.1f} | {result['periods']} periods |")
    lines.append(f"| outside the periods | | | {result['outside']} | of {result['total']} timepoints |")
    return "\n".join(lines)


CONTROLS = ("l_exc", "l_xrst", "l_az", "l_cff", "l_cfr", "l_shs", "l_shb", "l_shh", "l_cmp",
            "l_half")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m notac.timepoints RAW.txt [T_FROM [T_TO]]")
    wave = held.read_wave(argv[1], needed=("l_exc",))
    t_from = float(argv[2]) if len(argv) > 2 else None
    t_to = float(argv[3]) if len(argv) > 3 else None
    controls = {n: wave[n] for n in CONTROLS if n in wave}
    print(table(count(wave["time"], wave["l_exc"], controls, t_from=t_from, t_to=t_to)))


if __name__ == "__main__":
    main(sys.argv)
