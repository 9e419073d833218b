"""Tests of the held-output and offset extraction (notac.held)."""
import numpy as np
import pytest

from notac import held


def write_wave(path, cols, names):
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(*cols):
            fh.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def frames(tmp_path, levels, t_rdy=(10e-6, 30e-6), vref=1.5):
    """Two conversions: drdy rises at t_rdy, VOUT steps to vref + level 1 us before each."""
    t = np.arange(0, 40e-6, 50e-9)
    vout = np.full_like(t, vref)
    drdy = np.zeros_like(t)
    for k, tr in enumerate(t_rdy):
        vout[t >= tr - 1e-6] = vref + levels[k]
        drdy[(t >= tr) & (t < tr + 5e-6)] = 1.2
    path = tmp_path / "w.txt"
    write_wave(path, [t, vout, np.full_like(t, vref), drdy],
               ["time", "v(vout)", "v(vrefout)", "v(drdy)"])
    return path


def test_known_held_values_in_order(tmp_path):
    # unequal levels, both orders: a swapped order or sign shows
    for levels in ([0.25, -0.125], [-0.125, 0.25]):
        w = held.read_wave(frames(tmp_path, levels), needed=("vout", "vrefout", "drdy"))
        got = held.held_after_ready(w, 2e-6, count=2)
        assert got == pytest.approx(levels, abs=1e-9)


def test_offset_is_vout_minus_vrefout(tmp_path):
    t = np.linspace(0, 1e-3, 101)
    path = tmp_path / "o.txt"
    # VOUT 12 mV above VREFOUT in the first half, 30 mV below it in the second; VREFOUT moves too
    vout = np.where(t < 0.5e-3, 1.512, 1.440)
    vref = np.where(t < 0.5e-3, 1.500, 1.470)
    write_wave(path, [t, vout, vref], ["time", "v(vout)", "v(vrefout)"])
    w = held.read_wave(path)
    # a factor of 2, a swapped sign or VOUT alone fails these
    assert 1000 * held.held_at(w, 0.25e-3) == pytest.approx(12.0, abs=1e-6)
    assert 1000 * held.held_at(w, 0.999e-3) == pytest.approx(-30.0, abs=1e-6)


def test_rising_edge_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.2, 1.2])
    assert held.rising_edges(t, v, 0.6) == pytest.approx([1.5])
    assert len(held.rising_edges(t, v[::-1], 0.6)) == 0  # a falling edge is not a rise


def test_trim_code_bits(tmp_path):
    t = np.array([0.0, 1e-6])
    code = 0b000011  # reads 48 in the other bit order
    cols = [t] + [np.full(2, 1.2 if code >> k & 1 else 0.0) for k in range(6)]
    path = tmp_path / "t.txt"
    write_wave(path, cols, ["time"] + [f"v(l_t{k})" for k in range(6)])
    assert held.trim_code(held.read_wave(path), 0.5e-6) == code


def test_wrong_count_fails(tmp_path):
    w = held.read_wave(frames(tmp_path, [0.1, 0.2]))
    with pytest.raises(held.WaveError):
        held.held_after_ready(w, 2e-6, count=3)


def test_outside_record_fails(tmp_path):
    w = held.read_wave(frames(tmp_path, [0.1, 0.2]))
    with pytest.raises(held.WaveError):
        held.held_at(w, 1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        held.read_wave(tmp_path / "absent.txt")


@pytest.mark.parametrize("body", [
    "",                                              # no header
    "time v(vout)\n0 1\n1e-6 x\n",                   # not a number
    "time v(vout)\n0 1\n1e-6\n",                     # short row
    "time v(vout)\n0 1\n0 1\n",                      # time not increasing
])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "g.txt"
    path.write_text(body)
    with pytest.raises(held.WaveError):
        held.read_wave(path)


def test_needed_vector_missing_fails(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("time v(vout)\n0 1\n1e-6 1\n")
    with pytest.raises(held.WaveError):
        held.read_wave(path, needed=("vrefout",))


# ---- the trim search's decisions ----
# six trials with held values of both signs and unequal sizes; bit 5 - k is trial k's decision:
# cleared (comp = 1) above zero, kept below
SEARCH_HELD = [0.0645, -0.030, 0.020, -0.015, 0.012, -0.0005]
SEARCH_CODE = 0b010101


def search_wave(tmp_path, levels, step=1e-6, with_clock=True, extra_edge=True):
    """A calibrated part as the channel deck writes it: busy high over six trials of 100 us,
    the comparator's clock l_cmp high for 1 us 80 us into each, VOUT - VREFOUT held at the trial's
    level from 60 us on and kicked by +50 mV while l_cmp is high (a value read after the edge
    would be wrong); one more clock pulse after the search (a frame's comparison, not a
    decision). Sampled every `step`."""
    t = np.arange(0, 720e-6, step)
    vref = np.full_like(t, 1.8)
    vout = np.full_like(t, 1.8)
    busy = np.where((t > 5e-6) & (t < 610e-6), 1.2, 0.0)
    clk = np.zeros_like(t)
    for k, lev in enumerate(levels):
        t0 = 10e-6 + 100e-6 * k
        vout[(t >= t0 + 60e-6) & (t < t0 + 100e-6)] = 1.8 + lev
        on = (t >= t0 + 80.3e-6) & (t < t0 + 81.3e-6)
        clk[on] = 1.2
        vout[on] += 0.050
    if extra_edge:
        clk[(t >= 650.3e-6) & (t < 651.3e-6)] = 1.2
    cols = [t, vout, vref, busy] + ([clk] if with_clock else [])
    names = ["time", "v(vout)", "v(vrefout)", "v(busy)"] + (["v(l_cmp)"] if with_clock else [])
    path = tmp_path / "s.txt"
    write_wave(path, cols, names)
    return held.read_wave(path)


@pytest.mark.parametrize("step", [1e-6, 0.1e-6])
def test_search_held_known_values_in_order(tmp_path, step):
    for levels in (SEARCH_HELD, SEARCH_HELD[::-1]):
        got = held.search_held(search_wave(tmp_path, levels, step=step))
        assert got == pytest.approx(levels, abs=1e-9)


def test_search_margins_known_answer():
    margins = held.search_margins(SEARCH_HELD, SEARCH_CODE)
    assert [1000 * m for m in margins] == pytest.approx([64.5, 30.0, 20.0, 15.0, 12.0, 0.5], abs=1e-9)
    assert 1000 * min(margins) == pytest.approx(0.5, abs=1e-9)


def test_search_margins_negative_levels():
    # every held value below zero: every bit kept, code 63; all above: code 0
    neg = [-abs(v) for v in SEARCH_HELD]
    assert 1000 * min(held.search_margins(neg, 0b111111)) == pytest.approx(0.5, abs=1e-9)
    pos = [abs(v) for v in SEARCH_HELD]
    assert 1000 * min(held.search_margins(pos, 0)) == pytest.approx(0.5, abs=1e-9)
    # the same values against the other bit order fail
    with pytest.raises(held.SearchError):
        held.search_margins(neg, 0b000000)


def test_search_wrong_decision_fails():
    # the fault as run: trial 3 kept its bit with +64.5 mV held (code 24 where 22 was due)
    right = [0.2, -0.1, 0.0645, -0.03, -0.02, 0.004]
    assert held.search_margins(right, 22) == pytest.approx([0.2, 0.1, 0.0645, 0.03, 0.02, 0.004])
    wrong = [0.2, -0.1, 0.0645, 0.03, 0.02, 0.004]
    with pytest.raises(held.SearchError, match=r"trial 3 \(bit 3\) kept the bit with \+64.50 mV"):
        held.search_margins(wrong, 24)
    # a swapped decision of the first trial fails as well
    with pytest.raises(held.SearchError, match="trial 1"):
        held.search_margins(SEARCH_HELD, SEARCH_CODE | 0b100000)


def test_search_within_band_may_go_either_way():
    # bit 0 cleared with -0.5 mV held: within 10 mV of zero, a margin below zero, no failure
    margins = held.search_margins(SEARCH_HELD, SEARCH_CODE & ~1)
    assert 1000 * min(margins) == pytest.approx(-0.5, abs=1e-9)
    # 11 mV the wrong way is outside the band
    with pytest.raises(held.SearchError):
        held.search_margins(SEARCH_HELD[:5] + [0.011], SEARCH_CODE)


def test_search_missing_clock_record_fails(tmp_path):
    with pytest.raises(held.WaveError):
        held.search_held(search_wave(tmp_path, SEARCH_HELD, with_clock=False))


def test_search_missing_decision_fails(tmp_path):
    w = search_wave(tmp_path, SEARCH_HELD)
    w["l_cmp"] = np.where(w["time"] > 500e-6, 0.0, w["l_cmp"])  # the sixth trial's clock lost
    with pytest.raises(held.WaveError):
        held.search_held(w)
    with pytest.raises(held.WaveError):
        held.search_margins(SEARCH_HELD[:5], SEARCH_CODE)


def test_search_record_too_coarse_fails(tmp_path):
    with pytest.raises(held.WaveError):
        held.search_held(search_wave(tmp_path, SEARCH_HELD, step=2e-6))


# ---- the held output at drdy (ready_errors, worst_magnitude) ----
def kicked_wave(kicks, t_rdy=(10e-6, 40e-6), tau=50e-9, late_shift=0.0, step=5e-9, vref=1.5):
    """A raw-like record: drdy rises at each t_rdy; from that instant VOUT - VREFOUT carries a
    kick of kicks[k] volts decaying with tau (a comparator clocked with drdy), on a held level
    of 0.2 V; `late_shift` moves the level 20 us later (droop)."""
    t = np.arange(0, 70e-6, step)
    diff = np.full_like(t, 0.2)
    drdy = np.zeros_like(t)
    for k, tr in enumerate(t_rdy):
        on = t >= tr
        diff[on] += kicks[k] * np.exp(-(t[on] - tr) / tau)
        diff[t >= tr + 10e-6] += late_shift
        drdy[(t >= tr) & (t < tr + 15e-6)] = 1.2
        drdy[np.isclose(t, tr, rtol=0, atol=1e-12)] = 0.6  # crosses the threshold at tr
    return {"time": t, "vout": vref + 0.9 + diff, "vrefout": np.full_like(t, vref + 0.9),
            "drdy": drdy}


def test_ready_errors_known_kicks_in_order():
    # kicks of +4 and -1 mV decaying with 50 ns: 100 ns later e^-2 of each is left
    for kicks in ([4e-3, -1e-3], [-1e-3, 4e-3]):
        got = held.ready_errors(kicked_wave(kicks), 100e-9, 20e-6, count=2)
        assert got == pytest.approx([k * np.exp(-2) for k in kicks], rel=0.03)


def test_ready_errors_sign_is_early_minus_late():
    # no kick; the level moves by +0.3 mV between 100 ns and 20 us: early - late is -0.3 mV
    got = held.ready_errors(kicked_wave([0.0, 0.0], late_shift=0.3e-3), 100e-9, 20e-6, count=2)
    assert got == pytest.approx([-0.3e-3, -0.3e-3], abs=1e-9)


def test_ready_errors_read_after_the_rising_edge():
    # drdy is low again 15 us after each rise: reading from a falling edge would give zero kick
    w = kicked_wave([2e-3, 2e-3])
    got = held.ready_errors(w, 100e-9, 20e-6)
    assert len(got) == 2 and all(g > 1e-4 for g in got)


def test_ready_errors_coarse_record_fails():
    # a 1 us grid holds no sample near drdy + 100 ns
    w = kicked_wave([1e-3, 1e-3], step=1e-6)
    with pytest.raises(held.WaveError, match="no record sample"):
        held.ready_errors(w, 100e-9, 20e-6)


def test_ready_errors_missing_input_fails():
    w = kicked_wave([1e-3, 1e-3])
    with pytest.raises(held.WaveError, match="expected 3"):
        held.ready_errors(w, 100e-9, 20e-6, count=3)
    del w["drdy"]
    with pytest.raises(held.WaveError, match="drdy"):
        held.ready_errors(w, 100e-9, 20e-6)
    flat = kicked_wave([1e-3, 1e-3])
    flat["drdy"] = np.zeros_like(flat["time"])
    with pytest.raises(held.WaveError, match="no rising edge"):
        held.ready_errors(flat, 100e-9, 20e-6)
    with pytest.raises(held.WaveError, match="outside the record"):
        held.ready_errors(kicked_wave([1e-3, 1e-3], t_rdy=(10e-6, 60e-6)), 100e-9, 20e-6)


def test_worst_magnitude_both_orders_and_sign():
    assert held.worst_magnitude([0.1e-3, -0.3e-3, 0.2e-3]) == -0.3e-3
    assert held.worst_magnitude([0.2e-3, -0.3e-3, 0.1e-3][::-1]) == -0.3e-3
    assert held.worst_magnitude([0.4e-3, -0.3e-3]) == 0.4e-3
    assert held.worst_magnitude([-0.3e-3, 0.4e-3]) == 0.4e-3
    with pytest.raises(held.WaveError):
        held.worst_magnitude([])
    with pytest.raises(held.WaveError):
        held.worst_magnitude([0.1, float("nan")])


def test_equal_times_of_a_raw_record(tmp_path):
    # two timepoints that print alike: rejected by default, merged (the later row kept) on request
    t = np.array([0.0, 1e-6, 1e-6, 2e-6])
    vout = np.array([1.0, 1.1, 1.2, 1.3])
    path = tmp_path / "r.txt"
    write_wave(path, [t, vout, np.full(4, 1.0)], ["time", "v(vout)", "v(vrefout)"])
    with pytest.raises(held.WaveError):
        held.read_wave(path)
    w = held.read_wave(path, equal_times=True)
    assert list(w["time"]) == [0.0, 1e-6, 2e-6]
    assert list(w["vout"]) == pytest.approx([1.0, 1.2, 1.3])


def test_falling_time_fails_even_with_equal_times(tmp_path):
    t = np.array([0.0, 2e-6, 1e-6, 3e-6])
    path = tmp_path / "f.txt"
    write_wave(path, [t, np.ones(4), np.ones(4)], ["time", "v(vout)", "v(vrefout)"])
    with pytest.raises(held.WaveError):
        held.read_wave(path, equal_times=True)
