"""Post script of the core_leak bench: the integrator's leak from five copies held at different
levels of OUT (benches/core_leak.sp; the fit in notac.leak). Prints leak, step0_uv, leak_hi,
leak_lo and each copy's level and step; exits non-zero on a missing or garbled record."""
import os
import sys

sys.path.insert(0, os.getcwd())
from notac import held, leak  # noqa: E402

# the deck's timing: period k starts at T0 + k*TPER; cff opens at tick 8; K signal periods, then idle
T0, TPER, TICK, K, NPER = 4e-6, 2e-6, 125e-9, 6, 16
COPIES = ["m2", "m1", "z", "p1", "p2"]


def main(run_dir):
    names = [f"out_{c}" for c in COPIES] + [f"vref2_{c}" for c in COPIES]
    try:
        wave = held.read_wave(os.path.join(run_dir, "core_leak_wave.txt"), needed=names)
        # OUT 5 ns before each cff opening of the idle periods after the first
        times = [T0 + k * TPER + 8 * TICK - 5e-9 for k in range(K, NPER)]
        pts = {}
        for c in COPIES:
            outs = leak.sample(wave, f"out_{c}", times)
            vref2 = float(leak.sample(wave, f"vref2_{c}", times).mean())
            pts[c] = leak.idle_point(outs, vref2)
        lk, a = leak.fit_leak(list(pts.values()))
        lk_hi, _ = leak.fit_leak([pts[c] for c in ("z", "p1", "p2")])
        lk_lo, _ = leak.fit_leak([pts[c] for c in ("m2", "m1", "z")])
    except (OSError, held.WaveError, leak.LeakError) as exc:
        print(f"core_leak post error: {exc}")
        sys.exit(1)
    for c in COPIES:
        print(f"level_{c}_mv = {1e3 * pts[c][0]:.3f}")
        print(f"step_{c}_uv = {1e6 * pts[c][1]:.3f}")
    print(f"leak = {lk:.4e}")
    print(f"step0_uv = {1e6 * a:.3f}")
    print(f"leak_hi = {lk_hi:.4e}")
    print(f"leak_lo = {lk_lo:.4e}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", os.getcwd()))
