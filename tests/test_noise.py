"""Tests of notac.noise: known answers tight enough to catch a factor of 2, a swapped sign,
and missing or garbled input files."""
import math

import numpy as np
import pytest

from notac import noise


def log_grid(f0, f1, per_decade=200):
    n = int(round(per_decade * math.log10(f1 / f0))) + 1
    return np.logspace(math.log10(f0), math.log10(f1), n)


def test_white_density_over_a_band():
    # 10 nV/sqrt(Hz) from 1 kHz to 1 MHz: variance = 1e-16 * (1e6 - 1e3)
    f = log_grid(1e3, 1e6)
    d = np.full_like(f, 10e-9)
    var = noise.integrate_psd(f, d ** 2)
    assert var == pytest.approx(1e-16 * (1e6 - 1e3), rel=1e-9)
    assert noise.sampled_rms(f, d) == pytest.approx(math.sqrt(1e-16 * 999e3), rel=1e-9)


def test_one_pole_spectrum_noise_bandwidth():
    # S0 / (1 + (f/fp)^2) integrates to S0 * pi/2 * fp (to a high upper limit)
    fp, s0 = 1e5, 4e-16
    f = log_grid(1e-1, 1e11, per_decade=100)
    psd = s0 / (1 + (f / fp) ** 2)
    var = noise.integrate_psd(f, psd)
    assert var == pytest.approx(s0 * math.pi / 2 * fp, rel=2e-3)
    # a factor of 2 or a lost pi/2 would be far outside
    assert abs(var / (s0 * fp) - math.pi / 2) < 0.01


def test_cds_removes_low_frequency_and_keeps_white():
    t = 1e-6
    f = log_grid(1e0, 1e3)
    assert np.all(noise.cds_weight(f, t) < 4e-5)
    # white noise far above 1/t: weight averages to 1
    f = np.linspace(1e8, 2e8, 200001)
    d = np.full_like(f, 1e-9)
    assert noise.sampled_rms(f, d, t) ** 2 == pytest.approx(1e-18 * 1e8, rel=1e-3)


def test_ktc_known_values():
    # kT/C at 300 K on 1 pF: 64.4 uV; charge sqrt(kTC) = 64.4 aC
    assert noise.ktc_voltage(26.85, 1e-12) == pytest.approx(64.36e-6, rel=1e-3)
    assert noise.ktc_charge(26.85, 1e-12) == pytest.approx(64.36e-18, rel=1e-3)
    # hotter is noisier, by sqrt(T)
    r = noise.ktc_voltage(85, 1e-12) / noise.ktc_voltage(27, 1e-12)
    assert r == pytest.approx(math.sqrt(358.15 / 300.15), rel=1e-9)


def test_excitation_charge_share():
    # c_node 1 pF, rest 9 pF of which C1 = 6 pF: sqrt(kT*0.9p) * 6/9
    q = noise.excitation_charge(27, 1e-12, 9e-12, 6e-12)
    assert q == pytest.approx(math.sqrt(noise.K_BOLTZMANN * 300.15 * 0.9e-12) * 6 / 9, rel=1e-9)
    with pytest.raises(ValueError):
        noise.excitation_charge(27, 1e-12, 5e-12, 6e-12)   # C1 can't exceed what holds it


def test_excitation_charge_decoupled():
    # Cser = 0.9 pF; 2.7 pF of decoupling on the switch's node: the charge halves
    q0 = noise.excitation_charge(27, 1e-12, 9e-12, 6e-12)
    q = noise.excitation_charge(27, 1e-12, 9e-12, 6e-12, c_dec=2.7e-12)
    assert q == pytest.approx(q0 / 2, rel=1e-9)
    # a decoupling capacitor on the node never adds charge; a negative one is refused
    assert noise.excitation_charge(27, 1e-12, 9e-12, 6e-12, c_dec=0.0) == pytest.approx(q0, rel=1e-12)
    with pytest.raises(ValueError):
        noise.excitation_charge(27, 1e-12, 9e-12, 6e-12, c_dec=-1e-12)


def test_charge_to_mg_architecture_example():
    # architecture section 5: q = 0.19 fC a pulse, Qs(FS) = 118 fC, N = 24 -> 0.82 mg a sample,
    # 0.37 mg in 100 Hz at 1 kS/s
    qs = noise.qs_full_scale(1.0, 100e-15, 6e-12, 4.2e-12)
    assert qs == pytest.approx(117.6e-15, rel=1e-3)
    mg = noise.pulse_charge_to_mg(0.19e-15, 24, 118e-15)
    assert mg == pytest.approx(0.8217, rel=1e-3)
    assert mg * noise.band_factor(100, 1000) == pytest.approx(0.3675, rel=1e-3)
    # a conversion charge counts once: sqrt(N) smaller than a per-pulse one of the same size
    assert noise.conversion_charge_to_mg(0.19e-15, 24, 118e-15) == pytest.approx(mg / math.sqrt(24))


def test_swapped_sign_is_refused():
    f = log_grid(1e3, 1e6)
    with pytest.raises(ValueError):
        noise.integrate_psd(f, -np.ones_like(f) * 1e-18)
    with pytest.raises(ValueError):
        noise.pulse_charge_to_mg(-0.1e-15, 24, 118e-15)
    with pytest.raises(ValueError):
        noise.rss(0.1, -0.2)
    # frequencies in the wrong order (a swapped axis) are refused too
    with pytest.raises(ValueError):
        noise.integrate_psd(f[::-1], np.ones_like(f))


def test_rss_in_both_orders():
    assert noise.rss(0.3, 0.4) == pytest.approx(0.5)
    assert noise.rss(0.4, 0.3) == pytest.approx(0.5)


def test_read_spectrum(tmp_path):
    p = tmp_path / "s.dat"
    p.write_text(" 1.0e+01  2.0e-08\n 1.0e+02  1.0e-08\n 1.0e+03  5.0e-09\n")
    f, d = noise.read_spectrum(p)
    assert list(f) == [10.0, 100.0, 1000.0]
    assert d[0] == pytest.approx(2e-8)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        noise.read_spectrum(tmp_path / "nope.dat")


@pytest.mark.parametrize("text", [
    "",                                        # empty
    "1.0e1 2e-8\n",                            # one point only
    "1.0e1 2e-8\n1.0e2 abc\n",                 # not a number
    "1.0e1\n1.0e2 1e-8\n",                     # a column missing
    "1.0e2 2e-8\n1.0e1 1e-8\n",                # frequencies not increasing
    "1.0e1 2e-8\n1.0e2 -1e-8\n",               # negative density
    "1.0e1 nan\n1.0e2 1e-8\n",                 # not finite
])
def test_garbled_file_raises(tmp_path, text):
    p = tmp_path / "bad.dat"
    p.write_text(text)
    with pytest.raises(ValueError):
        noise.read_spectrum(p)


# ---- the conversion's terms (design review R2) ----

def test_conversion_charge_by_load():
    # 23 pulses of 0.2 fC with Cl alone and a last one of 0.3 fC: sqrt(23*0.04 + 0.09) fC
    q = noise.conversion_charge(0.2e-15, 24, 0.3e-15)
    assert q == pytest.approx(math.sqrt(23 * 0.04 + 0.09) * 1e-15, rel=1e-12)
    assert noise.conversion_charge(0.2e-15, 24) == pytest.approx(math.sqrt(24) * 0.2e-15)
    # the last pulse is not one of the others: swapping the two loads changes the answer
    assert noise.conversion_charge(0.3e-15, 24, 0.2e-15) > q
    for bad in ((0.2e-15, 0, None), (0.2e-15, 24.0, None), (-0.2e-15, 24, None), (0.2e-15, 24, -1e-16)):
        with pytest.raises(ValueError):
            noise.conversion_charge(*bad)


def test_out_voltage_to_mg():
    # 1 mV at OUT against 24 steps of 20 mV (0.48 V = 2500 mg): 5.208 mg
    assert noise.out_voltage_to_mg(1e-3, 24, 20e-3) == pytest.approx(2500 / 480, rel=1e-12)
    # the same as a charge on Cf: q/Cf against N*Qs/Cf
    cf, qs, q = 5e-12, 100e-15, 0.5e-15
    assert noise.out_voltage_to_mg(q / cf, 24, qs / cf) == pytest.approx(
        noise.conversion_charge_to_mg(q, 24, qs))
    with pytest.raises(ValueError):
        noise.out_voltage_to_mg(1e-3, 24, -20e-3)     # a step of the wrong sign


def test_cds_on_a_coarse_log_grid():
    # one-pole white noise (1 MHz corner) weighted by 1 - cos(2 pi f 1us): on a 20-a-decade grid
    # the averaged weight keeps the answer of a fine linear grid
    fp, s0, t = 1e6, 1e-16, 1e-6
    fine = np.arange(1.0, 2e9, 500.0)
    exact = np.sum(s0 / (1 + (fine / fp) ** 2) * (1 - np.cos(2 * math.pi * fine * t))) * 500.0
    f = log_grid(10, 1e9, per_decade=20)
    d = np.sqrt(s0 / (1 + (f / fp) ** 2))
    assert noise.sampled_rms(f, d, t) ** 2 == pytest.approx(exact, rel=0.01)


def test_sampled_band_white_and_flicker():
    # white 10 nV/rtHz up to 10 MHz (sharp), read at 1 kS/s, in 100 Hz from 0.1 Hz:
    # (100 - 0.1)*S + (200/1000)*(1e7 - 500)*S
    f = log_grid(0.01, 1e7, per_decade=400)
    s = 1e-16
    var = noise.sampled_band_variance(f, np.full_like(f, 1e-8), 1000.0, 100.0, 0.1)
    assert var == pytest.approx(s * (99.9 + 0.2 * (1e7 - 500)), rel=1e-4)
    # flicker K/f: K ln(100/0.1) + 0.2 K ln(1e7/500)
    k = 1e-12
    var = noise.sampled_band_variance(f, np.sqrt(k / f), 1000.0, 100.0, 0.1)
    assert var == pytest.approx(k * (math.log(1000) + 0.2 * math.log(2e4)), rel=1e-4)
    with pytest.raises(ValueError):       # the spectrum must reach down to f_low
        noise.sampled_band_variance(f[f > 1], np.full(np.sum(f > 1), 1e-8), 1000.0, 100.0, 0.1)
    with pytest.raises(ValueError):
        noise.sampled_band_variance(f, np.full_like(f, 1e-8), 1000.0, 600.0, 0.1)


def test_increment_of_a_floating_plate():
    # shot noise 2qI of 1 pA into 4 pF (density S_i/(2 pi f C)^2) for 1 ms: sqrt(S_i t / 2)/C
    si, c, t = 2 * 1.602e-19 * 1e-12, 4e-12, 1e-3
    f = log_grid(1e-3, 1e9, per_decade=50)
    d = np.sqrt(si) / (2 * math.pi * f * c)
    assert noise.increment_rms(f, d, t) == pytest.approx(math.sqrt(si * t / 2) / c, rel=0.01)
    # twice the time, sqrt(2) more
    assert noise.increment_rms(f, d, 2 * t) == pytest.approx(math.sqrt(2 * si * t / 2) / c, rel=0.01)


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 3
Variables:
	0	frequency	frequency
	1	onoise_spectrum	voltage-density
	2	onoise_n.xa.m	voltage-density
	3	onoise_n.xa.m_flicker	voltage-density
	4	onoise_n.xa.m_idid	voltage-density
	5	onoise_n.xb.r	voltage-density
Values:
0	1e1
	5e-9
	4e-9
	4e-9
	0
	3e-9
1	1e2
	5e-9
	4e-9
	0
	4e-9
	3e-9
2	1e3
	5e-9
	4e-9
	0
	4e-9
	3e-9
"""


def test_raw_split(tmp_path):
    p = tmp_path / "n1.raw"
    p.write_text(RAW)
    names, data = noise.read_raw_ascii(p)
    assert names[1] == "onoise_spectrum" and data.shape == (3, 6)
    f, total, g = noise.split_contributions(p, [("fl", lambda n: n.endswith("_flicker")),
                                                 ("b", lambda n: ".xb." in n)])
    # the device sum onoise_n.xa.m is not counted again; 4 nV flicker at 10 Hz only
    assert list(g["fl"]) == pytest.approx([4e-9, 0, 0])
    assert list(g["rest"]) == pytest.approx([0, 4e-9, 4e-9])
    assert list(g["b"]) == pytest.approx([3e-9] * 3)
    # a source group that takes the sum as well would not add up: refused
    q = tmp_path / "bad.raw"
    q.write_text(RAW.replace("\t5e-9\n\t4e-9\n\t0\n\t4e-9", "\t5e-9\n\t4e-9\n\t0\n\t8e-9", 1))
    with pytest.raises(ValueError):
        noise.split_contributions(q, [])


@pytest.mark.parametrize("change", [
    ("No. Points: 3", "No. Points: 4"),        # a point missing
    ("\t3e-9\n2", "\tx\n2"),                    # not a number
    ("Variables:\n", ""),                       # no variable list
    ("Flags: real", "Flags: complex"),          # not a noise plot
])
def test_raw_garbled(tmp_path, change):
    p = tmp_path / "g.raw"
    p.write_text(RAW.replace(*change, 1))
    with pytest.raises(ValueError):
        noise.read_raw_ascii(p)


def test_raw_missing(tmp_path):
    with pytest.raises(OSError):
        noise.read_raw_ascii(tmp_path / "none.raw")
