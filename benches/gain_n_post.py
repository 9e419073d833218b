"""Post script of the gain-against-N deck (benches/gain_n.sp): each N's slope between -hs_ff and
+hs_ff, its ratio to N = 24's and the deviation from N/24 (notac.leak.gain_against_n). Prints
slope24_v_per_g, ratio_nN and dev_nN_pct for N = 48, 96, 192, 384, and ratio (N = 48 over 24).
Exits non-zero on a missing or garbled record or a missing conversion."""
import os
import sys

sys.path.insert(0, os.getcwd())
from notac import held, leak, linearity  # noqa: E402

NS = [24, 48, 96, 192, 384]   # two conversions each, -hs_ff then +hs_ff
G_PER_FF = 1.0 / 40.0         # 40 fF/g


def figures(run_dir, hs_ff):
    wave = held.read_wave(os.path.join(run_dir, "gain_n_wave.txt"), needed=("vout", "vrefout", "drdy"))
    vals = held.held_after_ready(wave, 10e-6, count=2 * len(NS))
    hs_g = hs_ff * G_PER_FF
    slopes = {n: linearity.slope_between(-hs_g, vals[2 * i], hs_g, vals[2 * i + 1])
              for i, n in enumerate(NS)}
    return slopes, leak.gain_against_n(slopes)


def main(run_dir):
    hs_ff = float(os.environ.get("SIGNOFF_HS_FF", "3.125"))
    try:
        slopes, rel = figures(run_dir, hs_ff)
    except (OSError, held.WaveError, leak.LeakError, ValueError) as exc:
        print(f"gain_n post error: {exc}")
        sys.exit(1)
    print(f"slope24_v_per_g = {slopes[24]:.6f}")
    for n, (r, dev) in rel.items():
        print(f"ratio_n{n} = {r:.5f}")
        print(f"dev_n{n}_pct = {dev:.3f}")
    print(f"ratio = {rel[48][0]:.5f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", os.getcwd()))
