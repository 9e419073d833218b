"""Tests of notac.leak and the core_leak post script: a leaky integrator with a known leak and
offset step, the sign of the leak, levels in both orders, and garbled or missing input."""
import os
import shutil
import subprocess
import sys

import pytest

from notac import leak

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "leak", "core_leak_wave.txt")


def integrator(v0, vref2, a, lk, n):
    outs, v = [], v0
    for _ in range(n):
        outs.append(v)
        v = v + a - lk * (v - vref2)
    return outs


def test_fit_known_answer_and_sign():
    pts = [leak.idle_point(integrator(1.0 + lv, 1.0, 300e-6, 1.2e-3, 10), 1.0)
           for lv in (-0.5, -0.2, 0.0, 0.3, 0.5)]
    lk, a = leak.fit_leak(pts)
    assert lk == pytest.approx(1.2e-3, rel=1e-3)
    assert a == pytest.approx(300e-6, rel=1e-3)
    # growth away from VREF2 is a negative leak
    pts = [leak.idle_point(integrator(1.0 + lv, 1.0, 0.0, -4e-4, 10), 1.0) for lv in (-0.5, 0.5)]
    assert leak.fit_leak(pts)[0] == pytest.approx(-4e-4, rel=1e-3)


def test_fit_order_free():
    pts = [(-0.5, 1e-3), (0.0, 5e-4), (0.5, 0.0)]
    assert leak.fit_leak(pts) == pytest.approx(leak.fit_leak(pts[::-1]))
    assert leak.fit_leak(pts)[0] == pytest.approx(1e-3)


@pytest.mark.parametrize("pts", [None, [(0.0, 1e-4)], [(0.0, 1e-4), (0.01, 2e-4)],
                                 [(0.0, float("nan")), (0.5, 1e-4)], [(-0.5, 0.5), (0.5, -0.5)]])
def test_fit_rejects(pts):
    with pytest.raises(leak.LeakError):
        leak.fit_leak(pts)


def test_idle_point_rejects_short_and_nan():
    with pytest.raises(leak.LeakError):
        leak.idle_point([1.0, 1.1], 1.0)
    with pytest.raises(leak.LeakError):
        leak.idle_point([1.0, float("nan"), 1.2], 1.0)


def test_sample_outside_record():
    import numpy as np
    wave = {"time": np.array([0.0, 1.0]), "out": np.array([0.0, 2.0])}
    assert leak.sample(wave, "out", [0.25])[0] == pytest.approx(0.5)
    with pytest.raises(leak.LeakError):
        leak.sample(wave, "out", [1.5])
    with pytest.raises(leak.LeakError):
        leak.sample(wave, "vout", [0.5])


def test_gain_against_n():
    r = leak.gain_against_n({24: 0.2, 48: 0.396, 96: 0.8, 384: 3.2})
    assert r[48][0] == pytest.approx(1.98) and r[48][1] == pytest.approx(-1.0)
    assert r[96][1] == pytest.approx(0.0) and r[384][0] == pytest.approx(16.0)
    with pytest.raises(leak.LeakError):
        leak.gain_against_n({48: 0.4})
    with pytest.raises(leak.LeakError):
        leak.gain_against_n({24: 0.2, 48: -0.4})


def run_post(d):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "core_leak_post.py")],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(d)), capture_output=True,
                          text=True)


def test_post_on_case(tmp_path):
    shutil.copy(CASE, tmp_path / "core_leak_wave.txt")
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    fig = dict(l.split(" = ") for l in r.stdout.splitlines() if " = " in l)
    assert float(fig["leak"]) == pytest.approx(1.0e-3, rel=0.02)
    assert float(fig["step0_uv"]) == pytest.approx(200.0, rel=0.02)
    assert float(fig["leak_hi"]) == pytest.approx(1.0e-3, rel=0.02)
    assert float(fig["leak_lo"]) == pytest.approx(1.0e-3, rel=0.02)
    assert float(fig["level_m2_mv"]) < -400 and float(fig["level_p2_mv"]) > 400


def test_post_missing_and_garbled(tmp_path):
    assert run_post(tmp_path).returncode != 0
    lines = open(CASE).read().splitlines()
    (tmp_path / "core_leak_wave.txt").write_text("\n".join(lines[:200] + [lines[200][:30]]) + "\n")
    assert run_post(tmp_path).returncode != 0
