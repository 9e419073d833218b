"""Tests of notac.netlist.subckt_block and break_gates, which the loop-gain benches use to put a
probe at an amplifier's gates in the extracted core."""
import os

import pytest

from notac import netlist

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flat_core.sp")


def load():
    with open(CASE) as fh:
        return fh.read()


def lines_of(block):
    return {ln.split()[0]: ln.split() for ln in block.splitlines()[1:-1]}


def test_block_found_and_joined():
    b = netlist.subckt_block(load(), "core")
    assert b.splitlines()[0] == ".subckt core s out nbx vdd vss"
    assert lines_of(b)["X1"][-1] == "l=0.6u"          # continuation joined
    assert "other" not in b


def test_break_at_a_port():
    b = netlist.subckt_block(load(), "core")
    out, moved = netlist.break_gates(b, "core_brk", "s", "g")
    assert moved == 2
    d = lines_of(out)
    assert out.splitlines()[0] == ".subckt core_brk s out nbx vdd vss g"
    assert d["X0"][2] == "g" and d["X1"][2] == "g"
    # a capacitor plate, a wire load and another device's drain stay on s
    assert d["X2"][1] == "s" and d["X5"][1] == "s" and d["C0"][1] == "s"
    assert d["X1"][1] == "t" and d["X1"][3] == "out"
    assert out.splitlines()[-1] == ".ends core_brk"


def test_break_at_an_internal_node():
    b = netlist.subckt_block(load(), "core")
    out, moved = netlist.break_gates(b, "core_bst", "nb", "nbg")
    assert moved == 1
    d = lines_of(out)
    assert out.splitlines()[0] == ".subckt core_bst s out nbx vdd vss nb nbg"
    assert d["X3"][2] == "nbg"
    assert d["X4"][1] == "nb"                        # the driver's drain stays on nb
    assert d["C1"][1] == "nb"


@pytest.mark.parametrize("net,gate", [("out", "g"),   # no MOS gate on out
                                      ("zz", "g"),    # no such node
                                      ("s", "t")])    # the new node exists
def test_break_refused(net, gate):
    b = netlist.subckt_block(load(), "core")
    with pytest.raises(ValueError):
        netlist.break_gates(b, "c2", net, gate)


@pytest.mark.parametrize("text", ["", ".subckt core a\nX0 a a a a sg13_hv_nmos\n",
                                  ".subckt core a\n.ends core\n.subckt core a\n.ends core\n"])
def test_block_missing_or_garbled(text):
    with pytest.raises(ValueError):
        netlist.subckt_block(text, "core")
