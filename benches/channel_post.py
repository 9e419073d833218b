"""Post script of the channel bench: held values, offsets, span and trim code from the records
that benches/channel.sp writes in its run folder (pre_wave.txt, cal_wave.txt).

Prints offset_pretrim_mv, offset_mv, span_v, trim_code, ready_err_mv and search_margin_mv.
ready_err_mv: VOUT - VREFOUT 100 ns after each calibrated frame's drdy less its value 20 us later,
from the raw record hold_wave.txt (the deck puts a timepoint at drdy + 100 ns), the frame of
largest magnitude with its sign (the held output is valid from drdy on). search_margin_mv: the smallest margin
of the trim search's six decisions, VOUT - VREFOUT at each comparator clock edge of the search
signed so that it is positive where the comparator's answer agrees with it (no row judges it).
Exits non-zero when a record is missing or garbled, a conversion or a search decision is missing,
or a decision disagrees with the sign of a held value more than 10 mV from zero (notac.held
raises)."""
import os
import sys

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from notac import held  # noqa: E402

READ_DELAY = 20e-6   # held value read 20 us after drdy rises
READY_EARLY = 100e-9  # the held output read 100 ns after drdy rises, against READ_DELAY
FRAME = 1e-3         # 8000 ticks of 125 ns


def main(run_dir):
    pre = held.read_wave(os.path.join(run_dir, "pre_wave.txt"), needed=("vout", "vrefout", "drdy"))
    cal = held.read_wave(os.path.join(run_dir, "cal_wave.txt"),
                         needed=("vout", "vrefout", "drdy", "busy", "l_cmp"))
    pretrim = held.held_after_ready(pre, READ_DELAY, count=1)[0]
    t_busy_end = held.rising_edges(cal["time"], -cal["busy"], -0.6)
    if len(t_busy_end) != 1:
        raise held.WaveError(f"expected one end of the trim search, found {len(t_busy_end)}")
    t_rest_end = t_busy_end[0] + FRAME - 1e-6
    rest, plus, minus = held.held_after_ready(cal, READ_DELAY, count=3)
    offset = held.held_at(cal, t_rest_end)
    code = held.trim_code(cal, held.rising_edges(cal["time"], cal["drdy"], 0.6)[0])
    # the raw record holds ngspice's own timepoints: two of them closer than wrdata's 10 printed
    # digits print the same time (seen at fast_hot, 6.488195000e-04 s, in CI's channel run)
    raw = held.read_wave(os.path.join(run_dir, "hold_wave.txt"), needed=("vout", "vrefout", "drdy"),
                         equal_times=True)
    ready = held.ready_errors(raw, READY_EARLY, READ_DELAY, count=3)
    print(f"offset_pretrim_mv = {1000 * pretrim:.4f}")
    print(f"offset_mv = {1000 * offset:.4f}")
    print(f"offset_at_ready_mv = {1000 * rest:.4f}")
    print(f"span_v = {plus - minus:.5f}")
    print(f"trim_code = {code}")
    for name, v in zip(("at rest", "+2.5 g", "-2.5 g"), ready):
        print(f"# frame {name}: held 100 ns after drdy minus 20 us after {1000 * v:+.4f} mV")
    print(f"ready_err_mv = {1000 * held.worst_magnitude(ready):.4f}")
    searched = held.search_held(cal)
    for k, v in enumerate(searched):
        print(f"# search trial {k + 1}: bit {5 - k} {'kept' if code >> (5 - k) & 1 else 'cleared'}, "
              f"held {1000 * v:+.3f} mV")
    try:
        margins = held.search_margins(searched, code)
    except held.SearchError as exc:
        print(f"ERROR: {exc}")
        sys.exit(1)
    print(f"search_margin_mv = {1000 * min(margins):.3f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", os.getcwd()))
