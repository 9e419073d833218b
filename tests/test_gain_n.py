"""Tests of the gain-against-N measurement: the post script on a synthetic record of ten
conversions with known slopes, and tools/gain_n.py's header, figure and verdict readers."""
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "gain_n", "gain_n_wave.txt")
spec = importlib.util.spec_from_file_location("gain_n", os.path.join(ROOT, "tools", "gain_n.py"))
gn = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gn)


def run_post(d):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gain_n_post.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(d)), capture_output=True, text=True)


def test_post_known_answer(tmp_path):
    shutil.copy(CASE, tmp_path / "gain_n_wave.txt")
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = gn.figures_of(r.stdout)
    assert f["slope24_v_per_g"] == pytest.approx(0.2, rel=1e-4)
    assert f["ratio_n48"] == pytest.approx(1.98, rel=1e-4) and f["ratio"] == f["ratio_n48"]
    assert f["dev_n48_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert f["dev_n96_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["dev_n192_pct"] == pytest.approx(-1.25, abs=1e-3)
    assert f["ratio_n384"] == pytest.approx(16.0, rel=1e-4)


def test_post_missing_and_short(tmp_path):
    assert run_post(tmp_path).returncode != 0
    lines = open(CASE).read().splitlines()
    (tmp_path / "gain_n_wave.txt").write_text("\n".join(lines[:2000]) + "\n")   # 8 conversions
    assert run_post(tmp_path).returncode != 0


def test_header_of():
    deck = "* run at tt\n.lib a b\n.param vdd=3.3\n.include cells.spice\n.param x=1\nv1 a 0 1\n"
    assert gn.header_of(deck) == "* run at tt\n.lib a b\n.param vdd=3.3\n.include cells.spice\n"
    with pytest.raises(gn.GainNError):
        gn.header_of("* no include\nv1 a 0 1\n")


def test_figures_and_verdicts():
    text = "\n".join([f"ratio_n{n} = {r}\ndev_n{n}_pct = {d}" for n, r, d in
                      [(48, 1.99, -0.5), (96, 3.9, -2.5), (192, 8.1, 1.25), (384, 16.1, 0.625)]])
    v = gn.verdicts(gn.figures_of(text + "\nnote: words = not a figure\n"))
    assert [x[3] for x in v] == ["met", "missed", "missed", "met"]
    assert v[1][2] == -2.5
    with pytest.raises(gn.GainNError):
        gn.verdicts(gn.figures_of("ratio_n48 = 2.0\ndev_n48_pct = 0.1"))
    with pytest.raises(gn.GainNError):
        gn.figures_of("ratio_n48 = two")


def test_inline_includes(tmp_path):
    (tmp_path / "a.inc").write_text("* a\n.model m d_cosim simulation=\"$ROOT/lib.so\"\n.include $ROOT/b.inc\n")
    (tmp_path / "b.inc").write_text("rb 1 0 1k\n")
    out = gn.inline_includes("v1 1 0 1\n.include $ROOT/a.inc\n.end\n", str(tmp_path))
    assert out == f"v1 1 0 1\n* a\n.model m d_cosim simulation=\"{tmp_path}/lib.so\"\nrb 1 0 1k\n.end\n"
    with pytest.raises(gn.GainNError):
        gn.inline_includes(".include $ROOT/none.inc\n", str(tmp_path))
