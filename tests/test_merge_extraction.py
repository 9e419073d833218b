"""Tests of tools/merge_extraction.py: a known answer on a typed-in extraction, the geometry and
capacitance that each net keeps, and refusal of an input it cannot read."""
import collections
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "merge_extraction.py")
sys.path.insert(0, os.path.dirname(TOOL))
import merge_extraction as mx  # noqa: E402

CASE = os.path.join(HERE, "cases", "merge", "small.spice")


def read(path=CASE):
    with open(path) as fh:
        return fh.read()


def mos_by_key(text):
    """{(nets, model, l): params as numbers} of the MOS in a netlist (nets as written)."""
    _, mos, _, _ = mx.parse(text)
    out = {}
    for d in mos:
        key = (d["nets"], d["model"], mx.value(d["params"]["l"]))
        assert key not in out, f"two devices left in parallel: {key}"
        out[key] = {k: mx.value(v) for k, v in d["params"].items() if k != "pre_layout"}
    return out


def junctions(text):
    """Per (model, gate, l, net): summed w, and the junction area and perimeter on that net."""
    _, mos, _, _ = mx.parse(text)
    acc = collections.defaultdict(lambda: [0.0, 0.0, 0.0])
    for d in mos:
        dn, g, sn, _ = d["nets"]
        p = {k: mx.value(v) for k, v in d["params"].items() if k in ("w", "as", "ad", "ps", "pd", "l")}
        acc[(d["model"], g, p["l"], "w")][0] += p["w"]
        for net, a, per in ((dn, p["ad"], p["pd"]), (sn, p["as"], p["ps"])):
            acc[(d["model"], g, p["l"], net)][1] += a
            acc[(d["model"], g, p["l"], net)][2] += per
    return acc


def mim_totals(text):
    """Per (top, bottom): area and perimeter; shorted dummies (one net) left out."""
    _, _, mims, _ = mx.parse(text)
    acc = collections.defaultdict(lambda: [0.0, 0.0])
    for m in mims:
        if m["nets"][0] != m["nets"][1]:
            acc[m["nets"]][0] += m["w"] * m["l"]
            acc[m["nets"]][1] += 2 * (m["w"] + m["l"])
    return acc


def cap_per_net(text):
    """Per net: the parasitic capacitance to every other net, summed."""
    _, _, _, caps = mx.parse(text)
    acc = collections.defaultdict(float)
    for c in caps:
        a, b = c["nets"]
        if a != b:
            acc[a] += c["c"]
            acc[b] += c["c"]
    return acc


def close(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-30)


def test_known_answer():
    out = mx.merge(read(), "cell")
    mos = mos_by_key(out)
    assert len(mos) == 5
    # X0 and X1: one device, d and s in name order (n1 before out), each net keeping its own
    # junction: on n1 0.3p + 0.3p and 2u + 2u, on out 0.5p + 0.5p and 3u + 3u
    m = mos[(("n1", "a", "out", "vss"), "sg13_hv_nmos", 0.5e-6)]
    assert close(m["w"], 2e-6) and m["ng"] == 2
    assert close(m["ad"], 0.6e-12) and close(m["pd"], 4e-6)
    assert close(m["as"], 1.0e-12) and close(m["ps"], 6e-6)
    # other l, gate, bulk, model: each alone, one finger
    for key in [(("n1", "a", "out", "vss"), "sg13_hv_nmos", 1e-6),
                (("n1", "b", "out", "vss"), "sg13_hv_nmos", 0.5e-6),
                (("n1", "a", "out", "a"), "sg13_hv_nmos", 0.5e-6),
                (("n1", "a", "out", "vss"), "sg13_hv_pmos", 0.5e-6)]:
        assert close(mos[key]["w"], 1e-6) and mos[key]["ng"] == 1
        assert close(mos[key]["ad"], 0.3e-12) and close(mos[key]["as"], 0.5e-12)
    _, _, mims, caps = mx.parse(out)
    shapes = {m["nets"]: (m["w"], m["l"]) for m in mims}
    # X10 + X11: area 300 um2, perimeter 100 um -> w + l = 50 um, w*l = 300 um2
    assert len(mims) == 2 and set(shapes) == {("a", "b"), ("b", "a")}
    w, l = shapes[("a", "b")]
    assert math.isclose(w, 43.0277564e-6, rel_tol=1e-7)
    assert math.isclose(l, 6.9722436e-6, rel_tol=1e-7)
    assert shapes[("b", "a")] == pytest.approx((10e-6, 10e-6), rel=1e-12)
    # shorted dummies gone; Cw0 and Cw1 summed, the rest kept
    names = [ln.split()[0] for ln in out.splitlines() if ln and not ln.startswith(("*", "."))]
    assert "X13" not in names and "X14" not in names and len(names) == 5 + 2 + 4
    c = {tuple(sorted(x["nets"])): x["c"] for x in caps}
    assert c == pytest.approx({("a", "b"): 3e-15, ("a", "vss"): 0.5e-15, ("b", "vss"): 0.25e-15,
                               ("n1", "out"): 0.15e-15}, rel=1e-12)
    assert out.splitlines()[-1] == ".ends cell"
    assert ".subckt cell a b out vdd vss" in out.splitlines()


def test_geometry_and_capacitance_kept():
    text = read()
    out = mx.merge(text)
    before, after = junctions(text), junctions(out)
    assert set(before) == set(after)
    for k in before:
        assert all(close(x, y) for x, y in zip(before[k], after[k])), k
    mb, ma = mim_totals(text), mim_totals(out)
    assert set(mb) == set(ma)
    for k in mb:
        assert all(close(x, y) for x, y in zip(mb[k], ma[k])), k
    cb, ca = cap_per_net(text), cap_per_net(out)
    assert set(cb) == set(ca) and all(close(cb[n], ca[n]) for n in cb)


def test_order_of_devices_does_not_matter():
    text = read()
    lines = text.splitlines()
    head = [i for i, s in enumerate(lines) if s.startswith(".subckt")][0]
    body = "\n".join(lines[head + 1:-1]).replace("\n+", " ").splitlines()
    flipped = "\n".join([lines[head], *reversed(body), lines[-1]]) + "\n"
    a, b = mos_by_key(mx.merge(text)), mos_by_key(mx.merge(flipped))
    assert set(a) == set(b)
    for k in a:
        assert a[k] == pytest.approx(b[k], rel=1e-12)
    assert mim_totals(mx.merge(text)) == mim_totals(mx.merge(flipped))


def test_mim_shape():
    # two 10 um squares: w + l = 40 um, w*l = 200 um2
    w, l = mx.mim_shape(200e-12, 80e-6)
    assert math.isclose(w, (20 + math.sqrt(200)) * 1e-6, rel_tol=1e-12)
    assert math.isclose(l, (20 - math.sqrt(200)) * 1e-6, rel_tol=1e-12)
    assert mx.mim_shape(100e-12, 40e-6) == pytest.approx((10e-6, 10e-6))
    # no rectangle of 100 um2 has 30 um of perimeter
    assert mx.mim_shape(100e-12, 30e-6) is None


def test_values():
    assert mx.value("0.38p") == pytest.approx(0.38e-12)
    assert mx.value("2u") == pytest.approx(2e-6)
    assert mx.value("1.09114e-15") == pytest.approx(1.09114e-15)
    assert mx.value("3meg") == pytest.approx(3e6)
    for bad in ("", "u", "1x", "1..2", "p2"):
        with pytest.raises(mx.NetlistError):
            mx.value(bad)


GOOD_MOS = "X0 a b c d sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n"


@pytest.mark.parametrize("text", [
    "",                                                          # nothing
    "* only a comment\n",                                        # no subcircuit
    ".subckt c a b c d\n" + GOOD_MOS,                            # not closed
    ".ends c\n",                                                 # .ends alone
    GOOD_MOS,                                                    # element outside
    ".subckt c a b c d\n.ends c\n.subckt e a\n.ends e\n",        # two subcircuits
    "+ w=1u\n",                                                  # continuation of nothing
    ".subckt c a b c d\nR0 a b 1k\n.ends c\n",                   # a resistor: not expected
    ".subckt c a b c d\nX0 a b sg13_foo w=1u\n.ends c\n",        # unknown device
    ".subckt c a b c d\nX0 a b c sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n.ends c\n",
    ".subckt c a b c d\nX0 a b c d sg13_hv_nmos ad=1p pd=1u ps=1u w=1u l=1u\n.ends c\n",
    ".subckt c a b c d\nX0 a b c d sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1q l=1u\n.ends c\n",
    ".subckt c a b c d\nX0 a b cap_cmim w=10u\n.ends c\n",          # cap_cmim without l
    ".subckt c a b c d\nX0 a cap_cmim w=10u l=10u\n.ends c\n",      # one plate
    ".subckt c a b c d\nC0 a b\n.ends c\n",                          # capacitor without value
    ".subckt c a b c d\nC0 a b 1z\n.ends c\n",                       # garbled value
])
def test_garbled_is_refused(text):
    with pytest.raises(mx.NetlistError):
        mx.merge(text)


def test_wrong_cell_is_refused():
    with pytest.raises(mx.NetlistError):
        mx.merge(read(), "notac_core")


def test_command_line(tmp_path):
    out = tmp_path / "merged.spice"
    r = subprocess.run([sys.executable, TOOL, CASE, str(out), "cell"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert out.read_text() == mx.merge(read(), "cell")
    r = subprocess.run([sys.executable, TOOL, str(tmp_path / "missing.spice"), str(out)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "missing.spice" in r.stderr
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt c a b\nX0 a b cap_cmim w=1u l=1u\n")
    r = subprocess.run([sys.executable, TOOL, str(bad), str(tmp_path / "o.spice")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "not closed" in r.stderr
    assert not (tmp_path / "o.spice").exists()


def test_shorted_mos_dummy_dropped():
    # X2: gate, source, drain and well on tail (a pair's end dummy, one junction area written as 0
    # as Magic does for a strip it shares): dropped; X3 has its gate elsewhere: kept, refused
    # without its junction areas
    text = """.subckt cell tail f1 g
X1 f1 g tail tail sg13_hv_pmos w=10u l=0.6u as=1p ad=1p ps=4u pd=4u
X2 tail tail tail tail sg13_hv_pmos w=10u l=0.6u as=0 ad=1.9p ps=0 pd=10.38u
Cw0 tail f1 1f
.ends cell
"""
    out = mx.merge(text, "cell")
    names = [ln.split()[0] for ln in out.splitlines() if ln and not ln.startswith(("*", "."))]
    assert names == ["X1", "Cw0"]
    assert "1 shorted dummies dropped" in out and "dropped: X2" in out
    with pytest.raises(mx.NetlistError):
        mx.merge(text.replace("X2 tail tail tail tail", "X2 tail g tail tail"), "cell")
