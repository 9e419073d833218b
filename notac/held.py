"""Held-output and offset extraction from a channel transient.

A channel run writes its waveform with ngspice `wrdata` (set wr_singlescale, wr_vecnames): a
header line of vector names, then rows of numbers, time first. The held figure of a conversion is
VOUT - VREFOUT at a fixed delay after the rising edge of drdy (the held value is valid from drdy
on), or at a given instant such as the end of a frame (design-review F7: read where droop is worst).
"""
import numpy as np


class WaveError(ValueError):
    """A waveform file or its contents cannot give the figure asked for."""


def read_wave(path, needed=(), equal_times=False):
    """Read a `wrdata` file with a header of vector names. Returns {name: numpy array}, with the
    first column under 'time'. Raises OSError when the file is missing and WaveError when it is
    garbled: no header, a short or non-numeric row, time not increasing, or a needed vector
    absent. equal_times: a raw record of the simulator's own timepoints, where two timepoints
    closer than wrdata's printed digits (10 significant) print the same time; of rows with equal
    time the last is kept. A time that falls is an error either way."""
    with open(path) as fh:
        header = fh.readline().split()
        if not header:
            raise WaveError(f"{path}: empty file, no header")
        rows = []
        for lineno, line in enumerate(fh, 2):
            text = line.split()
            if not text:
                continue
            if len(text) != len(header):
                raise WaveError(f"{path}:{lineno}: {len(text)} columns, header has {len(header)}")
            try:
                rows.append([float(v) for v in text])
            except ValueError as exc:
                raise WaveError(f"{path}:{lineno}: not a number") from exc
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    data = np.asarray(rows)
    step = np.diff(data[:, 0])
    if equal_times and np.all(step >= 0):
        data = data[np.append(step > 0, True)]
        step = np.diff(data[:, 0])
    if len(data) < 2 or not np.all(step > 0):
        raise WaveError(f"{path}: time does not increase")
    names = ["time"] + [_short(h) for h in header[1:]]
    wave = {n: data[:, i] for i, n in enumerate(names)}
    for n in needed:
        if n not in wave:
            raise WaveError(f"{path}: no vector {n!r} (has {', '.join(names)})")
    return wave


def _short(name):
    """'v(vout)' -> 'vout', 'v(xch.out)' -> 'xch.out', 'i(vavdd)' -> 'i(vavdd)'."""
    n = name.lower()
    if n.startswith("v(") and n.endswith(")"):
        return n[2:-1]
    return n


def rising_edges(t, v, threshold):
    """Times where v crosses threshold upwards, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    idx = np.nonzero((v[:-1] < threshold) & (v[1:] >= threshold))[0]
    return np.array([t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx])


def value_at(t, v, when):
    """v at time `when`, linearly interpolated; WaveError outside the record."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise WaveError(f"time {when:g} s is outside the record {t[0]:g}..{t[-1]:g} s")
    return float(np.interp(when, t, v))


def held_after_ready(wave, delay, threshold=0.6, count=None):
    """VOUT - VREFOUT at `delay` seconds after each rising edge of drdy. Returns a list, one
    value a conversion, in order. With count, exactly that many conversions must be found."""
    edges = rising_edges(wave["time"], wave["drdy"], threshold)
    if count is not None and len(edges) != count:
        raise WaveError(f"found {len(edges)} conversions (drdy rising edges), expected {count}")
    diff = wave["vout"] - wave["vrefout"]
    return [value_at(wave["time"], diff, e + delay) for e in edges]


def held_at(wave, when):
    """VOUT - VREFOUT at one instant."""
    return value_at(wave["time"], wave["vout"] - wave["vrefout"], when)


def trim_code(wave, when, threshold=0.6, prefix="l_t"):
    """The 6-bit trim code on the kit-cell outputs l_t0..l_t5 at one instant."""
    code = 0
    for k in range(6):
        name = f"{prefix}{k}"
        if name not in wave:
            raise WaveError(f"no vector {name!r}")
        if value_at(wave["time"], wave[name], when) > threshold:
            code |= 1 << k
    return code


# ---- the trim search's decisions (design notes, "The channel-level stops") ----
SEARCH_TRIALS = 6     # trial k sets bit 5 - k; comp = 1 (VOUT above VREFOUT) clears it
SEARCH_BAND = 0.010   # a held value nearer zero than this may go either way (comparator offset)


class SearchError(WaveError):
    """A decision of the trim search disagrees with the sign of the held value it compared."""


def search_held(wave, threshold=0.6, clock="l_cmp", busy="busy"):
    """VOUT - VREFOUT that the comparator compared in each trial of the trim search: one value for
    each rising edge of the comparator's clock (the logic's c_cmp on `clock`) while the search
    runs (`busy` above threshold at that edge), in order. The value is read at the last record
    sample before the edge, where the S/H has held since its hold switch closed 22 ticks
    (2.75 us) earlier and the comparator's kickback has not yet come. Raises WaveError unless
    exactly six edges are found, or when the record's step leaves that sample more than 1.5 us
    before the edge (too coarse to say which value was compared)."""
    for name in (clock, busy, "vout", "vrefout"):
        if name not in wave:
            raise WaveError(f"no vector {name!r}: the search's decisions cannot be checked")
    t = wave["time"]
    edges = rising_edges(t, wave[clock], threshold)
    edges = [e for e in edges if value_at(t, wave[busy], e) > threshold]
    if len(edges) != SEARCH_TRIALS:
        raise WaveError(f"found {len(edges)} comparator clock edges in the trim search, "
                        f"expected {SEARCH_TRIALS}")
    diff = wave["vout"] - wave["vrefout"]
    held = []
    for e in edges:
        i = int(np.searchsorted(t, e, side="left")) - 1
        if i < 0 or e - t[i] > 1.5e-6:
            raise WaveError(f"no record sample within 1.5 us before the comparator's edge at {e:g} s")
        held.append(float(diff[i]))
    return held


def search_margins(held, code, band=SEARCH_BAND):
    """Check each decision of the search against the held value it compared. held: the six
    values of search_held (V), trial 0 first; code: the code that the search latched (bit 5 - k
    is trial k's decision: 1 kept, comp = 0, held value expected below zero; 0 cleared, comp = 1,
    held value expected above zero). Returns the six signed margins in V (positive where the
    decision agrees with the sign). Raises SearchError where a decision disagrees with a held
    value more than `band` from zero."""
    if len(held) != SEARCH_TRIALS:
        raise WaveError(f"{len(held)} held values, expected {SEARCH_TRIALS}")
    if not 0 <= code < 1 << SEARCH_TRIALS:
        raise WaveError(f"trim code {code} outside 0..63")
    margins = []
    wrong = []
    for k, v in enumerate(held):
        bit = SEARCH_TRIALS - 1 - k
        kept = code >> bit & 1
        m = -v if kept else v
        margins.append(m)
        if m < -band:
            wrong.append(f"trial {k + 1} (bit {bit}) {'kept' if kept else 'cleared'} the bit "
                         f"with {1000 * v:+.2f} mV held")
    if wrong:
        raise SearchError("the comparator decided against the held value: " + "; ".join(wrong)
                          + f" (latched code {code})")
    return margins


# ---- the held output at drdy (the held value is valid from drdy on) ----
def ready_errors(wave, early, late, threshold=0.6, count=None, max_gap=10e-9):
    """For each rising edge of drdy: VOUT - VREFOUT `early` seconds after it less VOUT - VREFOUT
    `late` seconds after it (V), in order; how far the output that drdy declares valid still is
    from its settled value. The record must be raw (one row an accepted timepoint, no
    `linearize`) and hold a sample within `max_gap` of each early instant: a coarser record would
    interpolate across a kick it does not resolve, and raises WaveError. With count, exactly that
    many rising edges must be found."""
    if not 0 <= early < late:
        raise WaveError(f"early ({early:g} s) must be at least 0 and before late ({late:g} s)")
    for name in ("vout", "vrefout", "drdy"):
        if name not in wave:
            raise WaveError(f"no vector {name!r}")
    t = wave["time"]
    edges = rising_edges(t, wave["drdy"], threshold)
    if count is not None and len(edges) != count:
        raise WaveError(f"found {len(edges)} conversions (drdy rising edges), expected {count}")
    if len(edges) == 0:
        raise WaveError("no rising edge of drdy in the record")
    diff = wave["vout"] - wave["vrefout"]
    errs = []
    for e in edges:
        when = e + early
        gap = float(np.min(np.abs(t - when)))
        if gap > max_gap:
            raise WaveError(f"no record sample within {max_gap:g} s of drdy + {early:g} s "
                            f"(at {when:g} s the nearest is {gap:g} s away)")
        errs.append(value_at(t, diff, when) - value_at(t, diff, e + late))
    return errs


def worst_magnitude(values):
    """The value of largest magnitude, with its sign. Raises WaveError on none or a non-finite."""
    vals = [float(v) for v in values]
    if not vals:
        raise WaveError("no value to take the worst of")
    if not all(np.isfinite(vals)):
        raise WaveError(f"a value is not finite: {vals}")
    return max(vals, key=abs)
