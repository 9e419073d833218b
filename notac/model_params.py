"""Parameters of the real-number model (model/notac_model.sv) from block runs, and the model
bench's figures.

Every function takes figures that a block run printed (SI units unless the name says otherwise)
and raises ParamError when one is missing, not a finite number, or not what a working block gives
(a sign or an order that only a swapped copy or a wrong run can give).

Model equations (model/notac_model.sv):
  a rising EXP edge while integrating moves OUT by
      dOUT = -GAIN*Qs/CF + V_INJ,   Qs = VEXC*(2*dC + imb + (2*code - 63)*CU)*C1/(C1 + CX + imb)
  (CX is X's capacitance at imb 0, where every fit here is made; the imbalance on C+ adds to it)
  the held difference is KSF*(VREF2 - OUT_sampled) + V_PED, and VREFOUT = VREF2 + V_SF.
"""
import math


class ParamError(ValueError):
    """A block run's figure is missing, garbled or not that of a working block."""


def _finite(**kw):
    for name, v in kw.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ParamError(f"{name} must be a finite number, got {v!r}")


def exciter_swing(q_edge, c_diff):
    """VEXC as the charge sees it: the charge of a rising EXP edge on X held (exc bench) over the
    bench sensor's C+ - C- (2*dC + imb). Both must be positive."""
    _finite(q_edge=q_edge, c_diff=c_diff)
    if not (q_edge > 0.0 and c_diff > 0.0):
        raise ParamError(f"edge charge {q_edge:g} C over C+ - C- = {c_diff:g} F: both must be positive")
    return q_edge / c_diff


def unit_capacitor(q_hi, q_lo, code_hi=63, code_lo=0):
    """CU from the trim's charge a volt of EXP - EXN swing at two codes: (2*code - 63)*CU each, so
    CU = (q_hi - q_lo)/(2*(code_hi - code_lo)). Raises unless code_hi > code_lo and CU > 0."""
    _finite(q_hi=q_hi, q_lo=q_lo)
    if not (isinstance(code_hi, int) and isinstance(code_lo, int) and 0 <= code_lo < code_hi <= 63):
        raise ParamError(f"codes {code_hi!r} and {code_lo!r}: need 0 <= code_lo < code_hi <= 63")
    cu = (q_hi - q_lo) / (2.0 * (code_hi - code_lo))
    if not cu > 0.0:
        raise ParamError(f"trim charge {q_hi:g} C at code {code_hi} and {q_lo:g} C at code "
                         f"{code_lo}: the higher code must put more charge on X (swapped?)")
    return cu


def x_capacitance(c_total, c1):
    """CX, the capacitance on X besides C1: X's whole capacitance (S at ac ground) less C1."""
    _finite(c_total=c_total, c1=c1)
    if not (c1 > 0.0 and c_total > c1):
        raise ParamError(f"X's capacitance {c_total:g} F with C1 = {c1:g} F: C1 must be positive "
                         "and X's total larger than C1")
    return c_total - c1


def mean_step(outs):
    """Mean change of OUT from one period to the next, from OUT read at the same tick of
    consecutive periods (at least two readings)."""
    if outs is None or len(outs) < 2:
        raise ParamError("need OUT in at least two consecutive periods")
    for i, v in enumerate(outs):
        _finite(**{f"out_{i}": v})
    return (outs[-1] - outs[0]) / (len(outs) - 1)


def pulse_gain(d_pos, d_neg, vexc, dc, c1, cx, cf, ctrim):
    """GAIN and V_INJ from the per-period OUT steps of two copies at +dC and -dC (same trim
    capacitance ctrim):
        d_pos = -GAIN*VEXC*(+2dC + ctrim)*r/CF + V_INJ,  d_neg = -GAIN*VEXC*(-2dC + ctrim)*r/CF + V_INJ,
    r = C1/(C1 + CX). +dC must step OUT down, below the -dC copy's step."""
    _finite(d_pos=d_pos, d_neg=d_neg, vexc=vexc, dc=dc, c1=c1, cx=cx, cf=cf, ctrim=ctrim)
    if not (vexc > 0 and dc > 0 and c1 > 0 and cx > 0 and cf > 0):
        raise ParamError("vexc, dc, c1, cx and cf must be positive")
    if not d_pos < d_neg:
        raise ParamError(f"OUT step {d_pos:g} V at +dC and {d_neg:g} V at -dC: +dC must step OUT "
                         "down further (copies swapped or no signal)")
    r = c1 / (c1 + cx)
    gain = (d_neg - d_pos) * cf / (vexc * 4.0 * dc * r)
    v_inj = 0.5 * (d_pos + d_neg) + gain * vexc * ctrim * r / cf
    return gain, v_inj


def sh_params(gain, pedestal):
    """KSF and V_PED from the S/H bench: its gain d(VOUT - VREFOUT)/d(OUT) is -KSF (inverting),
    its pedestal the held difference at OUT = VREF2 (V)."""
    _finite(gain=gain, pedestal=pedestal)
    if not -1.5 < gain < -0.5:
        raise ParamError(f"S/H gain {gain:g}: an inverting S/H gives about -1")
    return -gain, pedestal


def hold_noise(ksf, cf, q_pulse, q_last, v_rst, v_ktc_b, v_sh_fl, v_sh_bb, v_sh_hold, band):
    """V_NOISE_HOLD: rms noise of the held difference drawn once a conversion, from the noise
    bench's terms. The model draws Q_NOISE (= q_pulse) on every one of the N pulses, so the last
    pulse's excess over it (q_last^2 - q_pulse^2) is added here, with the reset's v(S, P) frozen on
    Cf (v_rst, at OUT), shb's kT/C on B (v_ktc_b, one path) in both paths, the S/H output's hold
    increment (v_sh_hold) and its flicker and broadband noise read once a frame, which the noise
    bench gives within the band (v_sh_fl, v_sh_bb) and which count here as white samples
    (divided by band = sqrt(B/(rate/2))). OUT-referred terms are multiplied by ksf."""
    _finite(ksf=ksf, cf=cf, q_pulse=q_pulse, q_last=q_last, v_rst=v_rst, v_ktc_b=v_ktc_b,
            v_sh_fl=v_sh_fl, v_sh_bb=v_sh_bb, v_sh_hold=v_sh_hold, band=band)
    if not (ksf > 0 and cf > 0 and 0 < band <= 1):
        raise ParamError("ksf and cf must be positive and band in (0, 1]")
    if min(q_pulse, q_last, v_rst, v_ktc_b, v_sh_fl, v_sh_bb, v_sh_hold) < 0:
        raise ParamError("noise terms must not be negative")
    if q_last < q_pulse:
        raise ParamError(f"last pulse's noise {q_last:g} C below a pulse's {q_pulse:g} C: the last "
                         "pulse carries the S/H's load and the sample")
    out_var = v_rst ** 2 + (q_last ** 2 - q_pulse ** 2) / cf ** 2
    var = ksf ** 2 * out_var + 2.0 * v_ktc_b ** 2 + v_sh_hold ** 2 + \
        (v_sh_fl ** 2 + v_sh_bb ** 2) / band ** 2
    return math.sqrt(var)


def fs_err_pct(model_held, trans_held, full_scale=0.5):
    """|held output of the model - the transistors'| as a share of full scale, in %."""
    _finite(model_held=model_held, trans_held=trans_held, full_scale=full_scale)
    if not full_scale > 0:
        raise ParamError("full scale must be positive")
    return 100.0 * abs(model_held - trans_held) / full_scale


def worst_fs_err(points):
    """The worst of several comparison points: points is {name: (model_held, trans_held)} in V;
    returns (name, fs_err_pct) of the largest |difference| / 0.5 V (fs_err_pct above). Raises
    ParamError on no point or a garbled one."""
    if not points:
        raise ParamError("no comparison point")
    errs = {}
    for name, pair in points.items():
        if pair is None or len(pair) != 2:
            raise ParamError(f"point {name!r}: expected (model_held, trans_held)")
        errs[name] = fs_err_pct(*pair)
    name = max(errs, key=errs.get)
    return name, errs[name]


def read_code(text):
    """The trim code that the model's search latched ('code C' line of
    benches/model/notac_model_tb.sv with +cal=1): exactly one line, a whole number 0..63."""
    codes = []
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        parts = line.split()
        if len(parts) != 2 or not parts[1].isdigit():
            raise ParamError(f"garbled code line: {line!r}")
        codes.append(int(parts[1]))
    if len(codes) != 1:
        raise ParamError(f"the model printed {len(codes)} search codes, expected one")
    if not 0 <= codes[0] <= 63:
        raise ParamError(f"search code {codes[0]} outside 0..63")
    return codes[0]


def sqrtn_dev_pct(ns, sigmas):
    """Largest deviation, in %, of the noise sigma_N from a sqrt(N) law a*sqrt(N) fitted through
    all points: a = exp(mean(ln(sigma_N/sqrt(N)))) (a least-squares line of slope 1/2 in log-log),
    deviation max over N of |sigma_N/(a*sqrt(N)) - 1|. Needs at least two distinct N, and every
    sigma positive."""
    if ns is None or sigmas is None or len(ns) != len(sigmas) or len(ns) < 2:
        raise ParamError("need as many sigmas as N values, at least two")
    for n, s in zip(ns, sigmas):
        _finite(n=n, sigma=s)
        if not (n > 0 and s > 0):
            raise ParamError(f"N = {n!r}, sigma = {s!r}: both must be positive")
    if len(set(ns)) != len(ns):
        raise ParamError("N values must be distinct")
    logs = [math.log(s / math.sqrt(n)) for n, s in zip(ns, sigmas)]
    a = math.exp(sum(logs) / len(logs))
    return 100.0 * max(abs(s / (a * math.sqrt(n)) - 1.0) for n, s in zip(ns, sigmas))


def read_held(text, count=None):
    """Held values printed by benches/model/notac_model_tb.sv ('held K DC_FF VDIFF COMP' lines),
    in order. Raises on a garbled line, on no line, or on a count other than the one asked."""
    vals = []
    for line in text.splitlines():
        if not line.startswith("held "):
            continue
        parts = line.split()
        if len(parts) != 5:
            raise ParamError(f"garbled model line: {line!r}")
        try:
            k, v = int(parts[1]), float(parts[3])
        except ValueError as exc:
            raise ParamError(f"garbled model line: {line!r}") from exc
        if k != len(vals) or not math.isfinite(v):
            raise ParamError(f"model line out of order or not finite: {line!r}")
        vals.append(v)
    if not vals:
        raise ParamError("the model printed no held value")
    if count is not None and len(vals) != count:
        raise ParamError(f"the model printed {len(vals)} held values, expected {count}")
    return vals


def std(values):
    """Sample standard deviation (n - 1), at least two values."""
    if values is None or len(values) < 2:
        raise ParamError("need at least two values for a standard deviation")
    m = sum(values) / len(values)
    return math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def leaky_steps(outs_p, outs_n, vref2):
    """Per-pulse steps of a leaky integrator from OUT read at the same tick of consecutive periods
    in the +FS and -FS copies (the first reading after the first pulse):
        out_k - out_(k-1) = a_c - LEAK*(out_(k-1) - vref2),  c = p, n
    fitted by least squares over both copies. Returns (a_p, a_n, leak): the steps that a pulse
    gives with OUT at VREF2, and the share of OUT - VREF2 lost a pulse. Needs at least three
    readings a copy, and OUT moving in opposite directions in the two copies."""
    import numpy as np
    for name, outs in (("outs_p", outs_p), ("outs_n", outs_n)):
        if outs is None or len(outs) < 3:
            raise ParamError(f"{name}: need OUT in at least three consecutive periods")
        for i, v in enumerate(outs):
            _finite(**{f"{name}_{i}": v})
    _finite(vref2=vref2)
    rows, rhs = [], []
    for c, outs in enumerate((outs_p, outs_n)):
        for k in range(1, len(outs)):
            rows.append([1.0 if c == 0 else 0.0, 1.0 if c == 1 else 0.0, -(outs[k - 1] - vref2)])
            rhs.append(outs[k] - outs[k - 1])
    sol, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    a_p, a_n, leak = (float(v) for v in sol)
    if not a_p < 0.0 < a_n:
        raise ParamError(f"steps {a_p:g} V (+FS) and {a_n:g} V (-FS): +FS must step OUT down and "
                         "-FS up (copies swapped or no signal)")
    if not abs(leak) < 0.05:
        raise ParamError(f"leak {leak:g} a pulse: not an integrator")
    return a_p, a_n, leak
