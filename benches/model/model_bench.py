#!/usr/bin/env python3
"""model bench (command): the real-number model (model/notac_model.sv) against the transistors.

Per corner, in $SIGNOFF_DIR, every deck including $SIGNOFF_HEADER and $SIGNOFF_NETLIST (notac_core
under sign-off is its extraction from the drawn core; the other blocks are schematics):

1. Parameters, each from a block run at this corner (notac.model_params does the arithmetic):
   noise/      the noise bench (benches/noise/noise_bench.py, run as it is): C1 (ac), CF (step of
               notac_core), Q_NOISE (its per-pulse charge q_pulse) and V_NOISE_HOLD (its reset,
               last-pulse and S/H terms);
   exc.sp      the exc bench's deck: VEXC = charge of a rising EXP edge / (C+ - C-) of its sensor;
   xcap.sp     ac at 1 kHz: X's whole capacitance on the channel's signal path at rest (S held by
               the auto-zeroed OTA), CX = that less C1; notac_trim alone at codes 0 and 63: CU;
   step.sp     the signal path (benches/model/signal_path.inc) for NPUL pulses at +FS and -FS: OUT
               after each pulse, fitted as a leaky integrator (notac.model_params.leaky_steps),
               gives GAIN and V_INJ (the step at OUT = VREF2) and LEAK (the share of OUT - VREF2
               lost a pulse; its causes on the drawn core: design notes, "The drawn core's leak"),
               OUT after the first pulse V_START;
   sh.sp       the sh bench's deck: KSF = -gain, V_PED = pedestal, V_SF = VREFOUT - VREF2 in hold;
   comp.sp     the comp bench's deck: VOS_CMP = its input offset.
2. The model in Icarus with rtl/notac_ctrl.sv, noiseless, one conversion at N = 24 at each of
   three points (POINTS): "fit", the parameters' own fitting point, +2.5 g (dC = +100 fF) with
   imb 0 and trim_force = 1 on code TCODE; "m50" and "p50", -2.5 g at imb -50 and +50 fF, each on
   the code that the logic's trim search latches on the model at that imbalance (trim_force = 0,
   six trials at N = 96 with the sensor at rest). The model's search stands in for the channel's:
   benches share no results, and the channel's own search on transistors would cost a channel
   run (six trials at N = 96) a point.
3. The transistor channel (spice/notac_channel.sp with the logic in d_cosim, benches/rig.inc as the
   channel decks use it) for the same conversions, trim forced to each point's code: the held
   VOUT - VREFOUT 10 us after drdy. One ngspice run a point.
4. Figures: fs_err_pct_NAME = |model - transistors| / 0.5 V * 100 at each point, fs_err_pct the
   worst of the three (the locked row's figure); sqrtn_dev_pct from the noisy model
   at rest (seed SEED), CONV conversions at each N = 24, 48, 96, 192, 384: sigma_N the standard
   deviation of the held output, fitted to a*sqrt(N) through all five points in log-log
   (notac.model_params.sqrtn_dev_pct), the largest |sigma_N/(a*sqrt(N)) - 1| in %.
Prints every parameter (model_*), the held values and both figures; writes model_params.json
(the parameters, for `make sine` and `make noise-sweep`). Exits non-zero when a run fails or a
figure can't be computed.
"""
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, ROOT)
from notac import held, model_params, model_run, noise, spicerun, step  # noqa: E402

TCODE = 32            # forced trim code, the gain deck's
DC_FS = 100e-15       # +2.5 g
NPUL = 8              # pulses of the core step
NS = [24, 48, 96, 192, 384]
CONV = 400            # conversions a point of the sqrt(N) sweep
SEED = 1
READ_DELAY = 10e-6    # transistors: held value read 10 us after drdy (the gain bench's delay)
# comparison points (name, imb fF, dC fF): the fitting point (+FS, code TCODE, imb 0), and -FS at
# imb -50 and +50 fF, each on the code that the logic's search finds there on the model
POINTS = [("fit", 0.0, 100.0), ("m50", -50.0, -100.0), ("p50", 50.0, -100.0)]
BANDWIDTH, RATE = 100.0, 1000.0
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def fail(msg):
    print(f"model bench error: {msg}")
    sys.exit(1)


def deck_text(path):
    """A bench deck's text with $ROOT resolved (a command bench's decks are not rewritten)."""
    with open(os.path.join(ROOT, path)) as fh:
        return fh.read().replace("$ROOT", ROOT)


def with_block(title, header, net, body, extra_includes=()):
    inc = "".join(f".include {p}\n" for p in extra_includes)
    return f"* {title}\n.include {header}\n.include {net}\n{inc}{body}"


def before_endc(text, lines):
    """Insert control lines before the deck's last .endc."""
    i = text.rfind(".endc")
    if i < 0:
        raise spicerun.RunError("deck has no .endc")
    return text[:i] + "\n".join(lines) + "\n" + text[i:]


def strip_title(text):
    """A deck's first line is its title: keep it as a comment below ours."""
    return "*" + text if not text.startswith("*") else text


def trim_levels(code, dvdd_expr="{dvdd}"):
    t = []
    for k in range(6):
        b = (code >> k) & 1
        t.append(f"vt{k} t{k} 0 {dvdd_expr if b else 0}")
        t.append(f"vt{k}b t{k}_b 0 {0 if b else dvdd_expr}")
    t += ["vhf c_half 0 0", f"vhfb c_half_b 0 {dvdd_expr}"]
    return "\n".join(t)


def step_deck():
    t0, tper, tick = 4e-6, 2e-6, 125e-9
    lines = [f".param npul={NPUL}", deck_text("benches/model/signal_path.inc"),
             "vdd vdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}",
             "* controls at AVDD level through 200 ohm, 2 ns edges, the logic's ticks",
             f"vaz caz_s 0 PULSE({{vdd}} 0 {t0} 2n 2n {9 * tick - 2e-9} {tper} {NPUL})",
             "raz caz_s c_az 200",
             f"vcff ccff_s 0 PULSE(0 {{vdd}} {t0 + tick} 2n 2n {7 * tick - 2e-9} {tper} {NPUL})",
             "rcff ccff_s c_cff 200",
             "vcfr ccfr_s 0 PWL(0 {vdd} 3.5u {vdd} 3.502u 0)", "rcfr ccfr_s c_cfr 200",
             f"vexc cexc_s 0 PULSE(0 {{vdd}} {t0 + 2 * tick} 2n 2n {8 * tick - 2e-9} {tper} {NPUL})",
             "rexc cexc_s c_exc 200",
             "vxrst cxrst_s 0 PWL(0 {vdd} 3.25u {vdd} 3.252u 0)", "rxrst cxrst_s c_xrst 200",
             trim_levels(TCODE),
             "vdc_p dcff_p 0 100", "vdc_n dcff_n 0 -100",
             "xp x_p out_p dcff_p vdd dvdd c_exc c_xrst c_az c_cff c_cfr",
             "+ t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b c_half c_half_b notac_signal_path",
             "xn x_n out_n dcff_n vdd dvdd c_exc c_xrst c_az c_cff c_cfr",
             "+ t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b c_half c_half_b notac_signal_path",
             ".save v(out_p) v(out_n) v(xp.vref2) v(xn.vref2)",
             ".control", f"tran 1n {t0 + NPUL * tper:.6e} 0 5n"]
    for k in range(NPUL):
        tk = t0 + k * tper + 8 * tick - 1e-9
        lines += [f"meas tran out_p_{k} find v(out_p) at={tk:.6e}",
                  f"meas tran out_n_{k} find v(out_n) at={tk:.6e}"]
    lines += [f"meas tran vref2_p find v(xp.vref2) at={t0 - 1e-9:.6e}",
              f"meas tran vref2_n find v(xn.vref2) at={t0 - 1e-9:.6e}"]
    for k in range(NPUL):
        lines += [f'echo "out_p_{k} = $&out_p_{k}"', f'echo "out_n_{k} = $&out_n_{k}"']
    lines += ['echo "vref2_p = $&vref2_p"', 'echo "vref2_n = $&vref2_n"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def xcap_deck():
    """ac at 1 kHz: X's capacitance on the signal path at rest, az and cfr closed (S held by the
    OTA in unity gain), xrst open, EXP low; X driven by a source. Then notac_trim alone at codes 0
    and 63: EXP and EXN driven in antiphase, X held, the charge into X a volt."""
    t = [deck_text("benches/model/signal_path.inc"),
         "vdd vdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}",
         "vaz c_az 0 {vdd}", "vcff c_cff 0 0", "vcfr c_cfr 0 {vdd}", "vexc c_exc 0 0", "vxrst c_xrst 0 0",
         trim_levels(TCODE), "vdc dcff 0 0",
         "vx x 0 dc 0.5 ac 1",
         "xp x out dcff vdd dvdd c_exc c_xrst c_az c_cff c_cfr",
         "+ t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b c_half c_half_b notac_signal_path"]
    for code, sfx in ((0, "lo"), (63, "hi")):
        bits = [f"{'dvdd' if (code >> k) & 1 else '0'}" for k in range(6)]
        bitsb = [f"{'0' if (code >> k) & 1 else 'dvdd'}" for k in range(6)]
        t += [f"vxt_{sfx} xt_{sfx} 0 dc 0.5 ac 0",
              f"xtrim_{sfx} xt_{sfx} ep en {' '.join(bits)} {' '.join(bitsb)} 0 dvdd dvdd vdd 0 notac_trim"]
    t += ["vep ep 0 dc 0 ac 1", "ven en 0 dc 0 ac 1 180",
          ".control", "op", "ac lin 1 1k 1k",
          "let c_x_total = -imag(i(vx))/(2*pi*1e3)",
          "let q_trim_hi = imag(i(vxt_hi))/(2*pi*1e3)",
          "let q_trim_lo = imag(i(vxt_lo))/(2*pi*1e3)",
          'echo "c_x_total = $&c_x_total"', 'echo "q_trim_hi = $&q_trim_hi"',
          'echo "q_trim_lo = $&q_trim_lo"', ".endc", ".end"]
    return "\n".join(t) + "\n"


def conv_deck(imb=0.0, code=TCODE, dc=100.0):
    """One conversion of the transistor channel with its logic: trim_force = 1 with the trim code,
    nsel = 0 (N = 24), the sensor at dC and imb (fF); the channel decks' solver options and rig.
    Its log (NAME_ngspice.log) keeps the run's timepoints and Newton iterations (rusage)."""
    return f""".option method=gear reltol=1e-3 chgtol=1e-12 klu
.param imb_ff={imb:g} force=1 tcode={code:d} t_rel=120u
VRST a_rst 0 PWL(0 0 {{t_rel}} 0 {{t_rel+2n}} {{dvdd}})
VNS2 a_ns2 0 0
VNS1 a_ns1 0 0
VNS0 a_ns0 0 0
VDC dcff 0 {dc:g}
{deck_text('benches/sensor.inc')}
{deck_text('benches/rig.inc')}
{deck_text('spice/notac_channel.sp')}
.control
set wr_singlescale
set wr_vecnames
esave none
save v(vout) v(vrefout) v(drdy)
tran 1u 190u
linearize v(vout) v(vrefout) v(drdy)
wrdata conv_wave.txt v(vout) v(vrefout) v(drdy)
rusage
rusage tranpoints traniter trantime
.endc
.end
"""


def run_noise_bench(d, env):
    nd = os.path.join(d, "noise")
    os.makedirs(nd, exist_ok=True)
    e = dict(env)
    e["SIGNOFF_DIR"] = nd
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches/noise/noise_bench.py")],
                       cwd=ROOT, env=e, capture_output=True, text=True, timeout=1800)
    with open(os.path.join(nd, "noise_bench.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"noise bench failed (exit {r.returncode}); see {nd}/noise_bench.log")
    return step.read_figures(r.stdout, ["c1_pf", "cf_pf", "ksf", "q_pulse_fc", "q_last_fc",
                                        "v_rst_uv", "c_b_pf", "v_sh_fl_uv", "v_sh_bb_uv",
                                        "v_sh_hold_uv", "noise_mg"])


def main():
    try:
        d, header, net, temp = spicerun.bench_env(need_temp=True)
    except spicerun.RunError as exc:
        fail(str(exc))
    temp_c = float(temp)
    spicerun.spiceinit(d)
    with open(net) as fh:
        has_std = re.search(r"^\.subckt\s+sg13g2_buf_1\b", fh.read(), re.M | re.I)
    std_inc = () if has_std else (STDCELL,)
    try:
        # ---- 1. parameters from block runs ----
        nz = run_noise_bench(d, os.environ)
        c1, cf = nz["c1_pf"] * 1e-12, nz["cf_pf"] * 1e-12

        exc = before_endc(strip_title(deck_text("benches/exc.sp")),
                          ["let vexc_q = q_r/(2*dc_f + imb_f)", 'echo "vexc_q = $&vexc_q"',
                           "let cdiff = 2*dc_f + imb_f", 'echo "cdiff = $&cdiff"',
                           'echo "q_edge = $&q_r"'])
        f_exc = spicerun.run(d, "exc", with_block("exc bench's deck, for VEXC", header, net, exc),
                             ["q_edge", "cdiff"])
        vexc = model_params.exciter_swing(f_exc["q_edge"], f_exc["cdiff"])

        f_x = spicerun.run(d, "xcap", with_block("X capacitance and trim unit", header, net,
                                                 xcap_deck()),
                           ["c_x_total", "q_trim_hi", "q_trim_lo"])
        cx = model_params.x_capacitance(f_x["c_x_total"], c1)
        cu = model_params.unit_capacitor(f_x["q_trim_hi"], f_x["q_trim_lo"], 63, 0)

        names = [f"out_{s}_{k}" for s in "pn" for k in range(NPUL)] + ["vref2_p", "vref2_n"]
        f_s = spicerun.run(d, "step", with_block("core step on the signal path", header, net,
                                                 step_deck()), names)
        outs_p = [f_s[f"out_p_{k}"] for k in range(NPUL)]
        outs_n = [f_s[f"out_n_{k}"] for k in range(NPUL)]
        # OUT after each pulse; the steps from the second pulse on (the first starts from the
        # reset's level) give the per-pulse steps at OUT = VREF2 and the leak
        vref2 = 0.5 * (f_s["vref2_p"] + f_s["vref2_n"])
        a_p, a_n, leak = model_params.leaky_steps(outs_p, outs_n, vref2)
        ctrim = (2 * TCODE - 63) * cu
        gain, v_inj = model_params.pulse_gain(a_p, a_n, vexc, DC_FS, c1, cx, cf, ctrim)
        v_start = 0.5 * ((outs_p[0] - vref2 - a_p) + (outs_n[0] - vref2 - a_n)) / (1.0 - leak)

        sh = strip_title(deck_text("benches/sh.sp")).replace("save v(vout) v(vrefout) ",
                                                             "save v(vout) v(vrefout) v(vref2) ")
        sh = before_endc(sh,
                         ["meas tran vro find v(vrefout) at=9.25u",
                          "meas tran vr2h find v(vref2) at=9.25u",
                          "let v_sf = vro - vr2h", 'echo "v_sf = $&v_sf"'])
        f_sh = spicerun.run(d, "sh", with_block("sh bench's deck, for KSF, V_PED, V_SF", header,
                                                net, sh), ["gain", "pedestal_mv", "v_sf"])
        ksf, v_ped = model_params.sh_params(f_sh["gain"], f_sh["pedestal_mv"] * 1e-3)

        f_c = spicerun.run(d, "comp", with_block("comp bench's deck, for VOS_CMP", header, net,
                                                 strip_title(deck_text("benches/comp.sp")), std_inc),
                           ["offset_mv"])
        vos = f_c["offset_mv"] * 1e-3

        v_ktc_b = noise.ktc_voltage(temp_c, nz["c_b_pf"] * 1e-12)
        v_hold = model_params.hold_noise(
            ksf, cf, nz["q_pulse_fc"] * 1e-15, nz["q_last_fc"] * 1e-15, nz["v_rst_uv"] * 1e-6,
            v_ktc_b, nz["v_sh_fl_uv"] * 1e-6, nz["v_sh_bb_uv"] * 1e-6, nz["v_sh_hold_uv"] * 1e-6,
            noise.band_factor(BANDWIDTH, RATE))
        params = {"VEXC": vexc, "CX": cx, "C1": c1, "CF": cf, "CU": cu, "GAIN": gain,
                  "V_INJ": v_inj, "LEAK": leak, "V_START": v_start, "KSF": ksf, "V_PED": v_ped,
                  "VOS_CMP": vos, "Q_NOISE": nz["q_pulse_fc"] * 1e-15, "V_NOISE_HOLD": v_hold,
                  "VREF2": vref2, "V_SF": f_sh["v_sf"]}
        for k, v in params.items():
            if not math.isfinite(v):
                fail(f"parameter {k} is not finite")
            print(f"model_{k.lower()} = {v:.6g}")
        with open(os.path.join(d, "model_params.json"), "w") as fh:
            json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "params": params}, fh, indent=1)

        # ---- 2. the model, noiseless: the fitting point, and the trim search at the other points ----
        quiet = dict(params, Q_NOISE=0.0, V_NOISE_HOLD=0.0)
        exe = model_run.build(d, "model_quiet", quiet)
        m_held = {"fit": model_run.run(exe, 1, n=24, trim=TCODE, dc=DC_FS * 1e15)[0]}
        codes = {"fit": TCODE}
        for name, imb, dc in POINTS[1:]:
            codes[name], m_held[name] = model_run.search(exe, imb, dc)

        # ---- 3. the transistor channel, the same conversions, trim forced to the model's code ----
        t_held = {}
        for name, imb, dc in POINTS:
            deck = f"conv_{name}" if name != "fit" else "conv"
            spicerun.run(d, deck, with_block(f"one conversion of the channel: imb {imb:g} fF, dC "
                                             f"{dc:g} fF, code {codes[name]}", header, net,
                                             conv_deck(imb, codes[name], dc).replace(
                                                 "conv_wave.txt", f"{deck}_wave.txt"), std_inc),
                         [], timeout=3600)
            wave = held.read_wave(os.path.join(d, f"{deck}_wave.txt"),
                                  needed=("vout", "vrefout", "drdy"))
            t_held[name] = held.held_after_ready(wave, READ_DELAY, count=1)[0]

        # ---- 4. noise against N on the noisy model ----
        exe = model_run.build(d, "model_noisy", dict(params, SEED=SEED))
        sigmas = []
        for n in NS:
            vals = model_run.run(exe, CONV, n=n, trim=TCODE, dc=0.0)
            sigmas.append(model_params.std(vals))
            print(f"model_sigma_n{n}_uv = {sigmas[-1] * 1e6:.4g}")
        dev = model_params.sqrtn_dev_pct(NS, sigmas)
        errs = {name: model_params.fs_err_pct(m_held[name], t_held[name]) for name, _, _ in POINTS}
        worst, err = model_params.worst_fs_err({n: (m_held[n], t_held[n]) for n, _, _ in POINTS})
    except (spicerun.RunError, step.StepError, model_params.ParamError, held.WaveError,
            OSError, subprocess.TimeoutExpired, model_run.ModelRunError) as exc:
        fail(str(exc))
    print(f"note: model held output from the model (Icarus), transistor held output from the "
          f"channel's schematic with notac_core as the bench's netlist holds it; N = 24; points: "
          + "; ".join(f"{n} dC {dc:+g} fF imb {imb:+g} fF code {codes[n]}" for n, imb, dc in POINTS)
          + f" (codes off the fitting point from the logic's search on the model); sqrt(N) from "
          f"{CONV} seeded conversions a point (seed {SEED})")
    for name, _, _ in POINTS:
        sfx = "" if name == "fit" else f"_{name}"
        if name != "fit":
            print(f"model_code{sfx} = {codes[name]}")
        print(f"model_held{sfx}_v = {m_held[name]:.6f}")
        print(f"trans_held{sfx}_v = {t_held[name]:.6f}")
        print(f"fs_err_pct_{name} = {errs[name]:.4f}")
    print(f"# fs_err_pct is the worst of the points: {worst}")
    print(f"fs_err_pct = {err:.4f}")
    print(f"sqrtn_dev_pct = {dev:.3f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {ru.ru_utime + ru.ru_stime + time.process_time():.1f}")


if __name__ == "__main__":
    main()
