"""Noise estimate of the NOTAC channel: integration of .noise spectra, sampled and kT/C terms,
and their conversion to input-referred mg rms.

ngspice has no periodic noise analysis, so the noise of the clocked integrator is an estimate:
each sampled OTA term is the variance of a stationary .noise output spectrum taken at the
sampling instant, high-passed by the per-pulse auto-zero (correlated double sampling), and the
switches' kT/C terms are added in quadrature.

Conversion to acceleration (architecture section 5, Noise):
- a charge q on Cf each pulse adds as sqrt(N)*q over a conversion of N pulses, against the
  full-scale signal N*Qs(FS) that stands for G_FS = 2.5 g;
- a charge once a conversion (or a voltage at OUT times Cf) is taken against N*Qs(FS) alone;
- the 1 kS/s output sequence is white, so a bandwidth B keeps sqrt(B/(fs/2)) of each sample's rms.
"""
import math

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K
G_FULL_SCALE_MG = 2500.0  # +-2.5 g full scale, in mg


def kelvin(temp_c):
    """Absolute temperature from degrees Celsius."""
    t = float(temp_c) + 273.15
    if not t > 0.0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return t


def read_spectrum(path):
    """Read a noise spectrum written by ngspice `wrdata`: columns frequency (Hz) and density
    (V/sqrt(Hz)). Returns (f, density) as numpy arrays. Raises ValueError on a garbled file
    (non-numeric, too few points, frequencies not increasing, negative or non-finite density)
    and OSError when the file is missing."""
    freqs, dens = [], []
    with open(path) as fh:
        for lineno, line in enumerate(fh, 1):
            text = line.strip()
            if not text or text.startswith(("#", "*")):
                continue
            parts = text.split()
            if len(parts) < 2:
                raise ValueError(f"{path}:{lineno}: expected two columns, got {text!r}")
            try:
                f, d = float(parts[0]), float(parts[1])
            except ValueError as exc:
                raise ValueError(f"{path}:{lineno}: not a number: {text!r}") from exc
            freqs.append(f)
            dens.append(d)
    f = np.asarray(freqs, dtype=float)
    d = np.asarray(dens, dtype=float)
    check_spectrum(f, d, what=str(path))
    return f, d


def check_spectrum(f, density, what="spectrum"):
    """Raise ValueError unless f is strictly increasing and positive and the density is finite
    and not negative (a negative density is a model fault, e.g. a fully-on kit switch)."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise ValueError(f"{what}: need at least two (frequency, density) points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ValueError(f"{what}: non-finite value")
    if np.any(f <= 0.0) or np.any(np.diff(f) <= 0.0):
        raise ValueError(f"{what}: frequencies must be positive and strictly increasing")
    if np.any(density < 0.0):
        raise ValueError(f"{what}: negative noise density")


def integrate_psd(f, psd):
    """Integral of a power spectral density psd (unit^2/Hz) over f by the trapezoid rule on the
    given (e.g. logarithmic) grid. Returns the variance in unit^2."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    check_spectrum(f, psd, what="psd")
    return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(f)))


def cds_weight(f, t_cds, df=None):
    """Weight of a noise spectrum for one sample referred to an earlier sample of the same noise
    taken t_cds before (the per-pulse auto-zero): |1 - exp(-j 2 pi f t)|^2 / 2 = 1 - cos(2 pi f t).
    It is 1 on average for white noise far above 1/t_cds and removes offset and 1/f noise.
    With df (the width each grid point stands for) the cosine is averaged over that width,
    cos(2 pi f t)*sinc(df t), so that a coarse (logarithmic) grid does not alias the ripple."""
    if not t_cds > 0.0:
        raise ValueError("t_cds must be positive")
    f = np.asarray(f, dtype=float)
    c = np.cos(2.0 * math.pi * f * t_cds)
    if df is not None:
        c = c * np.sinc(np.asarray(df, dtype=float) * t_cds)
    return 1.0 - c


def increment_rms(f, density, t):
    """rms change over a time t of a noise of density (V/sqrt(Hz)): weight |1 - exp(-j 2 pi f t)|^2
    = 2(1 - cos(2 pi f t)), averaged over the grid. For a current of one-sided density S_i into a
    floating capacitance C (a held plate's leakage shot noise) it gives sqrt(S_i t / 2) / C."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    check_spectrum(f, density, what="density")
    return math.sqrt(integrate_psd(f, 2.0 * density ** 2 * cds_weight(f, t, grid_step(f))))


def sampled_rms(f, density, t_cds=None):
    """rms of a stationary noise of density (V/sqrt(Hz)) frozen by a sample, optionally
    high-passed by the auto-zero taken t_cds earlier."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    check_spectrum(f, density, what="density")
    psd = density ** 2
    if t_cds is not None:
        psd = psd * cds_weight(f, t_cds, grid_step(f))
    return math.sqrt(integrate_psd(f, psd))


def grid_step(f):
    """Width of the frequency interval that each point of a grid stands for (half the distance
    to each neighbour; a full distance at the ends)."""
    f = np.asarray(f, dtype=float)
    if f.size < 2:
        raise ValueError("need at least two frequencies")
    d = np.diff(f)
    return np.concatenate(([d[0]], 0.5 * (d[1:] + d[:-1]), [d[-1]]))


def ktc_charge(temp_c, c):
    """rms charge sqrt(kT C) frozen on a capacitance c (F) when a switch opens."""
    if not c > 0.0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(K_BOLTZMANN * kelvin(temp_c) * c)


def ktc_voltage(temp_c, c):
    """rms voltage sqrt(kT/C) frozen on a capacitance c (F) when a switch opens."""
    if not c > 0.0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(K_BOLTZMANN * kelvin(temp_c) / c)


def series(c_a, c_b):
    """Two capacitances in series."""
    return c_a * c_b / (c_a + c_b)


def excitation_charge(temp_c, c_node, c_rest, c1, c_dec=0.0):
    """Charge reaching S from one excitation switch's kT/C, sampled once: the switch drives
    c_node (its bridge capacitor and trim share) in series with c_rest (everything else on X,
    including C1 to the virtual ground S), and c_dec from its node to ground (decoupling) in
    parallel with that branch. The node's noise is kT/(c_dec + Cser), Cser = c_node in series
    with c_rest; the branch passes Cser times it, sqrt(kT*Cser) * sqrt(Cser/(Cser + c_dec)),
    which splits at X and the share c1/c_rest reaches S."""
    if not (c_node > 0.0 and c_rest > 0.0 and 0.0 < c1 <= c_rest):
        raise ValueError("capacitances must be positive and c1 part of c_rest")
    if not c_dec >= 0.0:
        raise ValueError("decoupling capacitance must not be negative")
    cser = series(c_node, c_rest)
    return ktc_charge(temp_c, cser) * math.sqrt(cser / (cser + c_dec)) * c1 / c_rest


def qs_full_scale(vexc, dc_fs, c1, cx):
    """Charge a pulse at full scale: Qs = VEXC * 2 dC * C1/(C1 + Cx)."""
    return vexc * 2.0 * dc_fs * c1 / (c1 + cx)


def pulse_charge_to_mg(q_pulse, n, qs_fs):
    """rms mg a conversion sample from an independent charge q_pulse on Cf each pulse:
    sqrt(N)*q against N*Qs(FS) = full scale."""
    _check_positive(n=n, qs_fs=qs_fs)
    _check_not_negative(q_pulse=q_pulse)
    return G_FULL_SCALE_MG * math.sqrt(n) * q_pulse / (n * qs_fs)


def conversion_charge_to_mg(q_conv, n, qs_fs):
    """rms mg a conversion sample from a charge q_conv on Cf once a conversion."""
    _check_positive(n=n, qs_fs=qs_fs)
    _check_not_negative(q_conv=q_conv)
    return G_FULL_SCALE_MG * q_conv / (n * qs_fs)


def band_factor(bandwidth=100.0, rate=1000.0):
    """Share of a white sample sequence's rms at `rate` samples/s inside `bandwidth`:
    sqrt(bandwidth / (rate/2))."""
    _check_positive(bandwidth=bandwidth, rate=rate)
    if bandwidth > rate / 2.0:
        raise ValueError("bandwidth above the Nyquist frequency")
    return math.sqrt(bandwidth / (rate / 2.0))


def rss(*terms):
    """Root sum of squares of rms terms; each must be finite and not negative."""
    total = 0.0
    for t in terms:
        _check_not_negative(term=t)
        total += t * t
    return math.sqrt(total)


def _check_positive(**kw):
    for name, v in kw.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be a positive number, got {v!r}")


def _check_not_negative(**kw):
    for name, v in kw.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
            raise ValueError(f"{name} must be a finite number >= 0, got {v!r}")


def conversion_charge(q_pulse, n, q_last=None):
    """rms charge on Cf after a conversion of n pulses, each pulse freezing an independent charge:
    q_pulse in pulses 1..n-1 and q_last in pulse n (the last pulse sees another load on OUT: the
    S/H's Cs from period n-1 on). With q_last None every pulse freezes q_pulse:
    sqrt((n - 1)*q_pulse^2 + q_last^2)."""
    if not (isinstance(n, int) and n >= 1):
        raise ValueError(f"n must be a whole number >= 1, got {n!r}")
    _check_not_negative(q_pulse=q_pulse)
    if q_last is None:
        q_last = q_pulse
    _check_not_negative(q_last=q_last)
    return math.sqrt((n - 1) * q_pulse * q_pulse + q_last * q_last)


def out_voltage_to_mg(v_out, n, step_fs):
    """rms mg a conversion sample from an rms voltage v_out at OUT (or referred to it), against the
    full-scale signal at OUT after n pulses, n*step_fs (step_fs = Qs(FS)/Cf, the OUT step a pulse)."""
    _check_positive(n=n, step_fs=step_fs)
    _check_not_negative(v_out=v_out)
    return G_FULL_SCALE_MG * v_out / (n * step_fs)


def sampled_band_variance(f, density, rate=1000.0, bandwidth=100.0, f_low=0.1):
    """Variance inside `bandwidth` of a stationary noise of density (V/sqrt(Hz)) read once every
    1/rate s (a held output read once a frame). The sampled sequence keeps the spectrum below
    `bandwidth` as it is (from f_low, the longest record's reciprocal, up), and folds the rest:
    every band of width rate around a multiple of rate puts the share 2*bandwidth/rate of its power
    into the band. Approximated, for a spectrum smooth on the scale of `rate` above rate/2, as
    int_{f_low}^{B} S df + (2B/rate) * int_{rate/2}^{inf} S df. The spectrum between B and rate/2
    does not fold into the band. f must cover f_low to well above the noise's bandwidth; the
    density is interpolated on log-log axes at the band edges."""
    _check_positive(rate=rate, bandwidth=bandwidth, f_low=f_low)
    if bandwidth > rate / 2.0:
        raise ValueError("bandwidth above the Nyquist frequency")
    if not f_low < bandwidth:
        raise ValueError("f_low must lie below the bandwidth")
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    check_spectrum(f, density, what="density")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < rate:
        raise ValueError(f"spectrum {f[0]:g}..{f[-1]:g} Hz does not cover {f_low:g} Hz to {rate:g} Hz")
    psd = density ** 2
    return _band_integral(f, psd, f_low, bandwidth) + \
        (2.0 * bandwidth / rate) * _band_integral(f, psd, rate / 2.0, f[-1])


def _band_integral(f, psd, fa, fb):
    """Trapezoid integral of psd over [fa, fb] inside the grid f, with the band edges interpolated
    on log-log axes (exact for a power law between grid points); a zero psd is interpolated linearly."""
    inside = (f > fa) & (f < fb)
    fe = np.concatenate(([fa], f[inside], [fb]))
    pe = np.concatenate(([_loglog(f, psd, fa)], psd[inside], [_loglog(f, psd, fb)]))
    return float(np.sum(0.5 * (pe[1:] + pe[:-1]) * np.diff(fe)))


def _loglog(f, psd, x):
    k = int(np.searchsorted(f, x))
    if k <= 0:
        return float(psd[0])
    if k >= f.size:
        return float(psd[-1])
    f0, f1, p0, p1 = f[k - 1], f[k], psd[k - 1], psd[k]
    if p0 <= 0.0 or p1 <= 0.0:
        return float(p0 + (p1 - p0) * (x - f0) / (f1 - f0))
    a = math.log(p1 / p0) / math.log(f1 / f0)
    return float(p0 * (x / f0) ** a)


def read_raw_ascii(path):
    """Read an ngspice ASCII raw file (`set filetype=ascii`, `write`) of one real plot. Returns
    (names, data) with data[point, variable]; names may repeat (ngspice names two flicker sources
    of a PSP device alike). Raises OSError when the file is missing and ValueError when it is
    garbled (header counts missing, a value missing or not a number)."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    nv = npts = None
    k = 0
    names = []
    while k < len(lines):
        line = lines[k]
        if line.startswith("No. Variables:"):
            nv = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data, expected a real plot")
        elif line.startswith("Variables:"):
            if nv is None:
                raise ValueError(f"{path}: no variable count before the variables")
            for j in range(nv):
                parts = lines[k + 1 + j].split()
                if len(parts) < 2 or parts[0] != str(j):
                    raise ValueError(f"{path}: variable {j} garbled")
                names.append(parts[1])
            k += nv
        elif line.startswith("Values:"):
            break
        k += 1
    if nv is None or npts is None or len(names) != nv or k >= len(lines):
        raise ValueError(f"{path}: not an ngspice ASCII raw file")
    toks = " ".join(lines[k + 1:]).split()
    if len(toks) != npts * (nv + 1):
        raise ValueError(f"{path}: {len(toks)} values, expected {npts * (nv + 1)}")
    try:
        vals = np.array([float(t) for t in toks]).reshape(npts, nv + 1)
    except ValueError as exc:
        raise ValueError(f"{path}: a value is not a number") from exc
    if np.any(vals[:, 0] != np.arange(npts)):
        raise ValueError(f"{path}: point indices out of order")
    return names, vals[:, 1:]


def leaf_contributions(names, data):
    """The per-source output densities of a noise1 plot with per-device output: the vectors named
    onoise_* that no other vector extends (ngspice prints a device's sum under its name and each of
    its sources under that name plus a suffix: _flicker, _ibd, ...; a sum would count twice).
    Returns [(name, density)]."""
    ons = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    prefixes = set()
    for n in ons:
        parts = n.split("_")
        for k in range(1, len(parts)):
            prefixes.add("_".join(parts[:k]))
    return [(n, data[:, j]) for j, n in enumerate(names)
            if n.startswith("onoise_") and n != "onoise_spectrum" and n not in prefixes]


def split_contributions(path, selectors):
    """Split the output noise of a .noise run (ASCII raw file of its noise1 plot, per-device
    output) into groups. selectors: [(group, predicate on a source's name)]; a source goes to the
    first group whose predicate holds, and 'rest' takes the others. Returns (f, total, {group:
    density}) with every group's density and 'rest'. Raises ValueError when the file lacks the
    frequency or the total, has no per-source vectors, or its sources do not add up to the total
    within 1%."""
    names, data = read_raw_ascii(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise ValueError(f"{path}: no frequency or onoise_spectrum")
    f = data[:, names.index("frequency")]
    total = data[:, names.index("onoise_spectrum")]
    check_spectrum(f, total, what=str(path))
    leaves = leaf_contributions(names, data)
    if not leaves:
        raise ValueError(f"{path}: no per-source noise vectors")
    groups = {g: np.zeros_like(f) for g, _ in selectors}
    groups["rest"] = np.zeros_like(f)
    for n, dens in leaves:
        g = next((g for g, pred in selectors if pred(n)), "rest")
        groups[g] = groups[g] + dens ** 2
    s = sum(groups.values())
    if np.any(np.abs(s - total ** 2) > 0.01 * total ** 2 + 1e-40):
        raise ValueError(f"{path}: the sources do not add up to the total")
    return f, total, {g: np.sqrt(v) for g, v in groups.items()}
