"""Signal charge Qs and feedback capacitance Cf from a simulated step of notac_core.

The noise bench runs the core for a few pulses at +FS and at -FS side by side (two copies) and
prints, for one pulse of each copy (from 1 ns before az opens to 1 ns before cff opens):
  q_pos, q_neg    charge through C1 into S (C), from the current into the core's x port less
                  the charge of C1's bottom-plate load on X;
  dsp_pos, dsp_neg the step of V(S) - V(P) across Cf (V).
A positive charge on S (a rising EXP edge at +FS) raises V(S) - V(P). What the az and cff
switches inject is the same in both copies and cancels in the difference:
  Qs = (q_pos - q_neg)/2,  Cf = (q_pos - q_neg)/(dsp_pos - dsp_neg),  OUT step = Qs/Cf.
"""
import math
import re


class StepError(ValueError):
    """The step run's figures are missing, garbled or not those of a working integrator."""


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Figures printed as 'name = number' lines (ngspice echo or meas); the last occurrence of a
    name counts. Raises StepError when a name is missing or its value is not a finite number."""
    found = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if m:
            found[m.group(1)] = m.group(2)
    out = {}
    for n in names:
        if n not in found:
            raise StepError(f"figure {n!r} not printed by the run")
        try:
            v = float(found[n])
        except ValueError as exc:
            raise StepError(f"figure {n!r} is not a number: {found[n]!r}") from exc
        if not math.isfinite(v):
            raise StepError(f"figure {n!r} is not finite: {found[n]!r}")
        out[n] = v
    return out


def signal_charge(q_pos, q_neg, sym_tol=0.02):
    """Qs = (q_pos - q_neg)/2 from the +FS and -FS copies. The +FS copy must put a positive charge
    on S and the -FS copy a negative one, and the two must agree within sym_tol (relative) after
    the common part (switch injection) is removed; otherwise the copies are swapped or a run is
    wrong, and StepError is raised."""
    for name, v in (("q_pos", q_pos), ("q_neg", q_neg)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise StepError(f"{name} must be a finite number, got {v!r}")
    if not (q_pos > 0.0 > q_neg):
        raise StepError(f"+FS charge {q_pos:g} C and -FS charge {q_neg:g} C: the signs are not "
                        "those of the two copies (swapped or no signal)")
    qs = 0.5 * (q_pos - q_neg)
    common = 0.5 * (q_pos + q_neg)
    if abs(common) > sym_tol * qs:
        raise StepError(f"the copies differ by more than the switch injection can explain: "
                        f"common part {common:g} C against Qs {qs:g} C")
    return qs


def feedback_capacitance(q_pos, q_neg, dsp_pos, dsp_neg):
    """Cf = (q_pos - q_neg)/(dsp_pos - dsp_neg): the charge difference of the two copies over the
    difference of their steps across Cf. Raises StepError unless both differences are positive."""
    for name, v in (("q_pos", q_pos), ("q_neg", q_neg), ("dsp_pos", dsp_pos), ("dsp_neg", dsp_neg)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise StepError(f"{name} must be a finite number, got {v!r}")
    dq = q_pos - q_neg
    dv = dsp_pos - dsp_neg
    if not (dq > 0.0 and dv > 0.0):
        raise StepError(f"charge difference {dq:g} C over step difference {dv:g} V: Cf must come out "
                        "positive (a swapped copy or sign)")
    return dq / dv
