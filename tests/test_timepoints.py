"""Tests of the timepoint count per tick (notac.timepoints) on typed-in time vectors."""
import numpy as np
import pytest

from notac import held, timepoints as tp

T = 125e-9
E0 = 62.5e-9


def _run(n_periods=3, lead=4):
    """Periods start on clock edge `lead`; each tick has one timepoint 60 ns in; EXP rises 1 ns
    after tick 2's edge (points at +0.5, +1.5, +4 ns) and falls 1 ns after tick 10's (+0.5, +1.5)."""
    t, v = [], []
    p0 = E0 + lead * T
    for p in range(n_periods):
        s = p0 + p * 16 * T
        for k in range(16):
            e = s + k * T
            high = 2 <= k < 10
            if k == 2:
                t += [e + 0.5e-9, e + 1.5e-9, e + 4e-9]
                v += [0.0, 1.2, 1.2]
            if k == 10:
                t += [e + 0.5e-9, e + 1.5e-9]
                v += [1.2, 0.0]
            t.append(e + 60e-9)
            v.append(1.2 if high else 0.0)
    end = p0 + n_periods * 16 * T
    t = [E0] + t + [end + 10e-9, end + 100e-9]
    v = [0.0] + v + [0.0, 0.0]
    return np.array(t), np.array(v)


def test_known_count_per_tick():
    t, v = _run()
    r = tp.count(t, v, {"l_exc": v})
    assert r["periods"] == 3
    assert r["edge"][2] == pytest.approx(3.0)
    assert r["edge"][10] == pytest.approx(2.0)
    assert r["edge"].sum() == pytest.approx(5.0)
    assert np.all(r["rest"] == pytest.approx(1.0))
    assert r["outside"] == 3
    assert r["total"] == len(t)
    assert r["switching"][2] == {"l_exc"} and r["switching"][10] == {"l_exc"}
    assert not r["switching"][3]


def test_inverted_exc_moves_the_period():
    t, v = _run()
    r = tp.count(t, 1.2 - v)
    # the falls of EXP now place the periods: tick 10 becomes tick 2
    assert r["edge"][2] == pytest.approx(2.0)
    assert r["edge"][10] == pytest.approx(3.0)


def test_window_splits_edge_and_rest():
    t, v = _run()
    r = tp.count(t, v, window=3e-9)
    assert r["edge"][2] == pytest.approx(2.0)
    assert r["rest"][2] == pytest.approx(2.0)


def test_time_limits_select_whole_periods():
    t, v = _run(n_periods=3)
    s0 = E0 + 4 * T
    r = tp.count(t, v, t_from=s0 + 16 * T, t_to=s0 + 48 * T)
    assert r["periods"] == 2


def test_bad_inputs_fail():
    t, v = _run()
    with pytest.raises(held.WaveError):
        tp.count(t[::-1], v[::-1])
    with pytest.raises(held.WaveError):
        tp.count(t, np.zeros_like(v))
    with pytest.raises(held.WaveError):
        tp.count(t[:1], v[:1])
