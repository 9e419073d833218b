"""Tests of notac.model_params: the model's parameters from block figures and the model bench's
figures (known answers, both orders where a worst is picked, garbled or missing input raises)."""
import math

import pytest

from notac import model_params as mp


def test_exciter_swing_known_answer():
    # 250 fF of C+ - C- and 249.9 fC on an edge: 0.9996 V
    assert mp.exciter_swing(249.9e-15, 250e-15) == pytest.approx(0.9996, rel=1e-9)


@pytest.mark.parametrize("q, c", [(-250e-15, 250e-15), (250e-15, 0.0), (float("nan"), 1e-13),
                                  (None, 1e-13), ("250f", 1e-13)])
def test_exciter_swing_rejects(q, c):
    with pytest.raises(mp.ParamError):
        mp.exciter_swing(q, c)


def test_unit_capacitor_known_answer():
    # codes 63 and 0: +63 Cu and -63 Cu, Cu = 2.13 fF, plus a common 5 fF of parasitics
    cu = 2.13e-15
    assert mp.unit_capacitor(63 * cu + 5e-15, -63 * cu + 5e-15) == pytest.approx(cu, rel=1e-9)
    # other codes: 40 and 20 give 17 and -23 units
    assert mp.unit_capacitor(17 * cu, -23 * cu, 40, 20) == pytest.approx(cu, rel=1e-9)


def test_unit_capacitor_rejects_swapped_and_garbled():
    cu = 2.13e-15
    with pytest.raises(mp.ParamError):
        mp.unit_capacitor(-63 * cu, 63 * cu)          # swapped codes' charges
    with pytest.raises(mp.ParamError):
        mp.unit_capacitor(63 * cu, -63 * cu, 0, 63)   # codes in the wrong order
    with pytest.raises(mp.ParamError):
        mp.unit_capacitor(float("inf"), 0.0)


def test_x_capacitance():
    assert mp.x_capacitance(10.74e-12, 6.23e-12) == pytest.approx(4.51e-12, rel=1e-9)
    with pytest.raises(mp.ParamError):
        mp.x_capacitance(6.0e-12, 6.23e-12)
    with pytest.raises(mp.ParamError):
        mp.x_capacitance(None, 6.23e-12)


def test_mean_step():
    assert mp.mean_step([1.0, 0.98, 0.96, 0.94]) == pytest.approx(-0.02)
    with pytest.raises(mp.ParamError):
        mp.mean_step([1.0])
    with pytest.raises(mp.ParamError):
        mp.mean_step([1.0, float("nan")])


def _steps(gain, v_inj, vexc, dc, c1, cx, cf, ctrim):
    r = c1 / (c1 + cx)
    d_pos = -gain * vexc * (2 * dc + ctrim) * r / cf + v_inj
    d_neg = -gain * vexc * (-2 * dc + ctrim) * r / cf + v_inj
    return d_pos, d_neg


def test_pulse_gain_known_answer():
    args = (1.0, 100e-15, 6.23e-12, 4.51e-12, 5.50e-12, 2.13e-15)
    d_pos, d_neg = _steps(0.998, 0.3e-3, *args)
    gain, v_inj = mp.pulse_gain(d_pos, d_neg, *args)
    assert gain == pytest.approx(0.998, rel=1e-9)
    assert v_inj == pytest.approx(0.3e-3, rel=1e-9)
    # about 21 mV a pulse at full scale
    assert -d_pos == pytest.approx(21.1e-3, rel=0.01)


def test_pulse_gain_rejects_swapped_copies():
    args = (1.0, 100e-15, 6.23e-12, 4.51e-12, 5.50e-12, 2.13e-15)
    d_pos, d_neg = _steps(1.0, 0.0, *args)
    with pytest.raises(mp.ParamError):
        mp.pulse_gain(d_neg, d_pos, *args)
    with pytest.raises(mp.ParamError):
        mp.pulse_gain(d_pos, d_neg, 1.0, 100e-15, 6.23e-12, -4.51e-12, 5.5e-12, 0.0)


def test_sh_params():
    assert mp.sh_params(-0.9924, 1.2e-3) == (pytest.approx(0.9924), pytest.approx(1.2e-3))
    with pytest.raises(mp.ParamError):
        mp.sh_params(0.9924, 0.0)                     # sign lost: not an inverting S/H
    with pytest.raises(mp.ParamError):
        mp.sh_params(-0.99, float("nan"))


def test_hold_noise_known_answer():
    # only the reset term: ksf * v_rst
    assert mp.hold_noise(0.99, 5.5e-12, 0.2e-15, 0.2e-15, 40e-6, 0, 0, 0, 0, 0.447) == \
        pytest.approx(0.99 * 40e-6, rel=1e-9)
    # only the in-band flicker: divided by the band factor
    assert mp.hold_noise(0.99, 5.5e-12, 0.2e-15, 0.2e-15, 0, 0, 10e-6, 0, 0, 0.5) == \
        pytest.approx(20e-6, rel=1e-9)
    # only kT/C on B: both paths
    assert mp.hold_noise(0.99, 5.5e-12, 0.2e-15, 0.2e-15, 0, 30e-6, 0, 0, 0, 0.5) == \
        pytest.approx(math.sqrt(2) * 30e-6, rel=1e-9)
    # the last pulse's excess: sqrt(0.5^2 - 0.3^2) fC = 0.4 fC on 4 pF = 100 uV, times ksf
    assert mp.hold_noise(1.0, 4e-12, 0.3e-15, 0.5e-15, 0, 0, 0, 0, 0, 0.5) == \
        pytest.approx(100e-6, rel=1e-9)


def test_hold_noise_rejects():
    with pytest.raises(mp.ParamError):
        mp.hold_noise(1.0, 4e-12, 0.5e-15, 0.3e-15, 0, 0, 0, 0, 0, 0.5)   # last below a pulse
    with pytest.raises(mp.ParamError):
        mp.hold_noise(1.0, 4e-12, 0.3e-15, 0.5e-15, -1e-6, 0, 0, 0, 0, 0.5)
    with pytest.raises(mp.ParamError):
        mp.hold_noise(1.0, 4e-12, 0.3e-15, 0.5e-15, None, 0, 0, 0, 0, 0.5)


def test_fs_err_pct():
    assert mp.fs_err_pct(0.5030, 0.5000) == pytest.approx(0.6)
    assert mp.fs_err_pct(0.5000, 0.5030) == pytest.approx(0.6)
    with pytest.raises(mp.ParamError):
        mp.fs_err_pct(0.5, float("nan"))


def test_sqrtn_dev_pct_known_answer():
    ns = [24, 48, 96, 192, 384]
    assert mp.sqrtn_dev_pct(ns, [2.0 * math.sqrt(n) for n in ns]) == pytest.approx(0.0, abs=1e-9)
    # one point 10% high among four on the law: a = 1.1^(1/5), worst |1.1/a - 1|
    sig = [math.sqrt(n) for n in ns]
    sig[0] *= 1.1
    want = 100 * (1.1 / 1.1 ** 0.2 - 1)
    assert mp.sqrtn_dev_pct(ns, sig) == pytest.approx(want, rel=1e-9)
    # the worst is picked whatever the order
    assert mp.sqrtn_dev_pct(ns[::-1], sig[::-1]) == pytest.approx(want, rel=1e-9)
    # a noise that does not grow with N at all: far from the law
    assert mp.sqrtn_dev_pct(ns, [1.0] * 5) > 100


def test_sqrtn_dev_pct_rejects():
    with pytest.raises(mp.ParamError):
        mp.sqrtn_dev_pct([24], [1.0])
    with pytest.raises(mp.ParamError):
        mp.sqrtn_dev_pct([24, 48], [1.0])
    with pytest.raises(mp.ParamError):
        mp.sqrtn_dev_pct([24, 48], [1.0, 0.0])
    with pytest.raises(mp.ParamError):
        mp.sqrtn_dev_pct([24, 24], [1.0, 1.0])


def test_read_held():
    text = "VCD info\nheld 0 100.000000 0.493464125 1\nheld 1 100.000000 0.493881774 1\n$finish\n"
    assert mp.read_held(text) == [pytest.approx(0.493464125), pytest.approx(0.493881774)]
    assert len(mp.read_held(text, 2)) == 2
    with pytest.raises(mp.ParamError):
        mp.read_held(text, 3)
    with pytest.raises(mp.ParamError):
        mp.read_held("nothing here\n")
    with pytest.raises(mp.ParamError):
        mp.read_held("held 0 100.0 nan 1\n")
    with pytest.raises(mp.ParamError):
        mp.read_held("held 0 100.0 0.49\n")
    with pytest.raises(mp.ParamError):
        mp.read_held("held 1 100.0 0.49 1\n")


def test_std():
    assert mp.std([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(mp.ParamError):
        mp.std([1.0])


def _leaky(a, leak, start, n, vref2=1.0):
    outs, v = [], start
    for _ in range(n):
        v = v + a - leak * (v - vref2)
        outs.append(v)
    return outs


def test_leaky_steps_known_answer():
    outs_p = _leaky(-0.0209, 8e-4, 1.0, 8)
    outs_n = _leaky(+0.0212, 8e-4, 1.0, 8)
    a_p, a_n, leak = mp.leaky_steps(outs_p, outs_n, 1.0)
    assert a_p == pytest.approx(-0.0209, rel=1e-9)
    assert a_n == pytest.approx(0.0212, rel=1e-9)
    assert leak == pytest.approx(8e-4, rel=1e-6)
    # no leak
    assert mp.leaky_steps(_leaky(-0.02, 0, 1.0, 4), _leaky(0.02, 0, 1.0, 4), 1.0)[2] == \
        pytest.approx(0.0, abs=1e-12)


def test_leaky_steps_rejects():
    outs_p = _leaky(-0.0209, 8e-4, 1.0, 8)
    outs_n = _leaky(+0.0212, 8e-4, 1.0, 8)
    with pytest.raises(mp.ParamError):
        mp.leaky_steps(outs_n, outs_p, 1.0)            # swapped copies
    with pytest.raises(mp.ParamError):
        mp.leaky_steps(outs_p[:2], outs_n[:2], 1.0)    # too few readings
    with pytest.raises(mp.ParamError):
        mp.leaky_steps(outs_p[:-1] + [float("nan")], outs_n, 1.0)


def test_worst_fs_err_both_orders():
    # 0.6 %FS at one point, 0.2 %FS at the other: the worst is named and taken, in either order
    a = {"fit": (0.5010, 0.5000), "m50": (-0.5000, -0.5030)}
    b = {"m50": (-0.5000, -0.5030), "fit": (0.5010, 0.5000)}
    for pts in (a, b):
        name, err = mp.worst_fs_err(pts)
        assert name == "m50"
        assert err == pytest.approx(0.6)
    name, err = mp.worst_fs_err({"fit": (0.5030, 0.5000), "p50": (-0.499, -0.500)})
    assert name == "fit" and err == pytest.approx(0.6)


def test_worst_fs_err_garbled_fails():
    with pytest.raises(mp.ParamError):
        mp.worst_fs_err({})
    with pytest.raises(mp.ParamError):
        mp.worst_fs_err({"fit": (0.5,)})
    with pytest.raises(mp.ParamError):
        mp.worst_fs_err({"fit": None})
    with pytest.raises(mp.ParamError):
        mp.worst_fs_err({"fit": (0.5, float("nan"))})


def test_read_code():
    text = "code 44\nheld 0 -100.000000 -0.505303 0\n$finish\n"
    assert mp.read_code(text) == 44
    assert mp.read_code("code 0\n") == 0
    assert mp.read_code("code 63\n") == 63
    for bad in ("held 0 1 2 3\n", "code 44\ncode 45\n", "code x\n", "code 64\n", "code -1\n",
                "code 4 4\n"):
        with pytest.raises(mp.ParamError):
            mp.read_code(bad)
