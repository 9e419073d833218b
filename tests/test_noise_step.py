"""Tests of notac.step (Qs and Cf from a simulated step) and notac.netlist (design values read
from the netlists): known answers, swapped signs and missing or garbled input."""
import pytest

from notac import netlist, step


def test_signal_charge_and_cf_known_answer():
    # 111 fC a pulse into Cf = 5.3 pF, with 0.4 fC of switch injection common to both copies
    qs, cf, inj = 111e-15, 5.3e-12, 0.4e-15
    q_pos, q_neg = qs + inj, -qs + inj
    dsp_pos, dsp_neg = q_pos / cf, q_neg / cf
    assert step.signal_charge(q_pos, q_neg) == pytest.approx(qs, rel=1e-12)
    assert step.feedback_capacitance(q_pos, q_neg, dsp_pos, dsp_neg) == pytest.approx(cf, rel=1e-12)


def test_swapped_copies_or_signs_fail():
    qs, cf = 111e-15, 5.3e-12
    with pytest.raises(step.StepError):
        step.signal_charge(-qs, qs)                      # copies swapped
    with pytest.raises(step.StepError):
        step.signal_charge(qs, qs * 0.5)                 # no -FS signal
    with pytest.raises(step.StepError):
        step.feedback_capacitance(qs, -qs, -qs / cf, qs / cf)   # step of the wrong sign
    with pytest.raises(step.StepError):
        step.signal_charge(qs, -0.8 * qs)                # copies 20% apart: a broken run
    with pytest.raises(step.StepError):
        step.signal_charge(float("nan"), -qs)


def test_read_figures():
    log = "junk line\nq_pos = 1.11408E-13\nq_neg = -1.108e-13\nq_pos = 1.2e-13\n"
    v = step.read_figures(log, ["q_pos", "q_neg"])
    assert v == {"q_pos": 1.2e-13, "q_neg": -1.108e-13}      # the last one counts
    with pytest.raises(step.StepError):
        step.read_figures(log, ["dsp_pos"])                  # missing
    with pytest.raises(step.StepError):
        step.read_figures("q_pos = abc\n", ["q_pos"])        # garbled
    with pytest.raises(step.StepError):
        step.read_figures("q_pos = nan\n", ["q_pos"])        # not finite


@pytest.mark.parametrize("text,value", [
    ("5.28p", 5.28e-12), ("6p", 6e-12), ("1meg", 1e6), ("10uF", 1e-5), ("2.2K", 2.2e3),
    ("1e-12", 1e-12), ("100", 100.0), ("3m", 3e-3), ("0.5f", 0.5e-15)])
def test_spice_value(text, value):
    assert netlist.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "{cf}", "p5", "5.28q", "abc", "1..2p"])
def test_spice_value_garbled(text):
    with pytest.raises(ValueError):
        netlist.spice_value(text)


def test_instance_value(tmp_path):
    p = tmp_path / "ch.sp"
    p.write_text("* comment XCORE c1=1p\n.subckt top a b\nXCORE x s out vref2\n+ ib notac_core "
                 "c1=6p cf=5.28p\nXSH a b notac_sh\n.ends\n")
    assert netlist.instance_value(p, "XCORE", "cf") == pytest.approx(5.28e-12)
    assert netlist.instance_value(p, "xcore", "C1") == pytest.approx(6e-12)
    with pytest.raises(ValueError):
        netlist.instance_value(p, "XCORE", "cl")         # no such parameter
    with pytest.raises(ValueError):
        netlist.instance_value(p, "XNONE", "cf")         # no such instance
    q = tmp_path / "dup.sp"
    q.write_text("XCORE a b notac_core cf=5p\nXCORE c d notac_core cf=6p\n")
    with pytest.raises(ValueError):
        netlist.instance_value(q, "XCORE", "cf")         # two: which one?
    with pytest.raises(OSError):
        netlist.instance_value(tmp_path / "none.sp", "XCORE", "cf")
