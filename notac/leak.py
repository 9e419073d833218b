"""The integrator's leak: the per-pulse step of OUT against OUT's level.

A leaky integrator steps by  out_k - out_(k-1) = a - leak*(out_(k-1) - vref2)  a pulse. The core_leak
bench drives several copies of the core to different levels of OUT, then lets them run idle periods
with no signal; each copy's mean idle step and mean level give one point of that line, and a fit
over the copies gives leak (the share of OUT - VREF2 lost a pulse) and a (the step at VREF2).
The gain bench's readings at several N give the gain against N (gain_against_n).
"""
import math

import numpy as np


class LeakError(ValueError):
    """Readings missing, garbled, or not those of an integrator."""


def sample(wave, name, times):
    """Values of wave[name] at the given times, linearly interpolated. Raises LeakError when the
    vector is absent or a time lies outside the record."""
    if name not in wave:
        raise LeakError(f"no vector {name!r}")
    t = wave["time"]
    times = np.asarray(times, dtype=float)
    if times.min() < t[0] or times.max() > t[-1]:
        raise LeakError(f"{name}: a reading at {times.min():g}..{times.max():g} s lies outside the "
                        f"record {t[0]:g}..{t[-1]:g} s")
    return np.interp(times, t, wave[name])


def idle_point(outs, vref2):
    """(mean level OUT - vref2, mean step) of one copy from OUT read once a period over its idle
    periods (at least three readings, so that two steps are averaged)."""
    if outs is None or len(outs) < 3:
        raise LeakError("need OUT in at least three consecutive idle periods")
    vals = [float(v) for v in outs]
    if not all(math.isfinite(v) for v in vals + [float(vref2)]):
        raise LeakError("OUT or VREF2 not finite")
    step = (vals[-1] - vals[0]) / (len(vals) - 1)
    level = sum(vals[:-1]) / (len(vals) - 1) - vref2
    return level, step


def fit_leak(points):
    """Least-squares line step = a - leak*level through (level, step) points. Returns (leak, a).
    Needs at least two points whose levels span at least 50 mV."""
    if points is None or len(points) < 2:
        raise LeakError("need at least two (level, step) points")
    lv = np.array([float(p[0]) for p in points])
    st = np.array([float(p[1]) for p in points])
    if not (np.all(np.isfinite(lv)) and np.all(np.isfinite(st))):
        raise LeakError("a level or step is not finite")
    if lv.max() - lv.min() < 0.05:
        raise LeakError(f"levels span {1e3 * (lv.max() - lv.min()):.1f} mV: too little to fit a leak")
    slope, a = np.polyfit(lv, st, 1)
    leak = -float(slope)
    if not abs(leak) < 0.05:
        raise LeakError(f"leak {leak:g} a pulse: not an integrator")
    return leak, float(a)


def gain_against_n(slopes):
    """{N: slope} of held output against input at several N, N = 24 among them. Returns
    {N: (ratio to N = 24, deviation in % from N/24)} for every N other than 24."""
    if not slopes or 24 not in slopes:
        raise LeakError("need the slope at N = 24")
    s24 = float(slopes[24])
    if not (math.isfinite(s24) and s24 != 0.0):
        raise LeakError("slope at N = 24 is zero or not finite")
    out = {}
    for n, s in sorted(slopes.items()):
        if n == 24:
            continue
        s = float(s)
        if not math.isfinite(s):
            raise LeakError(f"slope at N = {n} not finite")
        r = s / s24
        if r <= 0:
            raise LeakError(f"slope at N = {n} has the other sign than at N = 24")
        out[n] = (r, 100.0 * (r / (n / 24.0) - 1.0))
    return out
