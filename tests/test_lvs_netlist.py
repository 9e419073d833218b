"""Tests of tools/lvs_netlist.py: what it leaves out, what it keeps, and that it refuses a
netlist it cannot read."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import lvs_netlist  # noqa: E402

CASE = os.path.join(HERE, "cases", "lvs_cell.sp")


def devices(text):
    return {ln.split()[0]: ln.split() for ln in text.splitlines()
            if ln and not ln.startswith((".", "*"))}


def test_known_cell():
    with open(CASE) as fh:
        out = lvs_netlist.convert(fh.read())
    d = devices(out)
    # both estimated loads leave (any case, continuation line included); the source stays
    assert sorted(d) == ["VW2", "XM1", "XM2", "XM3"]
    assert d["XM2"] == ["XM2", "b", "n1", "vss", "vss", "sg13_hv_nmos", "w=2u", "l=1u"]
    assert d["XM1"][6] == "w={w1}"
    assert ".subckt cell a b vdd vss w1=1u" in out
    assert out.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("text", [
    ".subckt c a b\nXM1 a b b b sg13_hv_nmos w=1u l=1u\n",     # not closed
    ".ends c\n",                                                # no .subckt
    "XM1 a b b b sg13_hv_nmos w=1u l=1u\n",                     # element outside
    "* only a comment\n",                                       # nothing
    "+ l=1u\n",                                                 # a continuation of nothing
])
def test_garbled_is_refused(text):
    with pytest.raises(lvs_netlist.NetlistError):
        lvs_netlist.convert(text)


def test_command_fails_on_missing_input(tmp_path):
    tool = os.path.join(HERE, "..", "tools", "lvs_netlist.py")
    res = subprocess.run([sys.executable, tool, str(tmp_path / "o.sp"), str(tmp_path / "none.sp")],
                         capture_output=True)
    assert res.returncode != 0
    assert not (tmp_path / "o.sp").exists()
