#!/usr/bin/env python3
"""noise bench (command): input-referred noise of the NOTAC channel in 100 Hz at N = 24.

An estimate from ngspice .noise plus kT/C terms, not a periodic noise analysis (ngspice has
none). It writes three decks into $SIGNOFF_DIR, each including $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (notac_core, under sign-off its extraction from the drawn core, capacitance only;
notac_azl, the auto-zero load that the channel puts on OUT, switched with az, in every copy of the
core; notac_tg and notac_inv for the bench's own switches; notac_sh when the bench lists it).

caps.sp (ac at 1 MHz): notac_core with P brought out, every switch open, S held by a 0 V source:
  the charge into S a volt on X (C1 with the wiring between X and S) and a volt on P (Cf with the
  wiring between P and S), from that source's current.

step.sp (transient): notac_core in the logic's ticks for three pulses at +FS and at -FS, with
  the channel's X network (bench sensor, the trim's 65 unit top plates, X wiring) and the S/H's
  tracking load absent (pulses 1..N-1). Per pulse: Qs, the charge through C1 (the C1 of caps.sp
  times the pulse's step of V(X) - V(S)), and Cf, that charge over the step across Cf
  (notac.step). Also notac_sh alone through one track and hold at OUT = VREF2 +- 0.25 V: k*Gsf,
  the held output over OUT.
noise_*.sp (.noise) and cs.sp (ac): notac_core with its internal plate P brought out, in its
  states, one deck each:
  az_l / az_s : per-pulse auto-zero (az closed, P floating on an ideal noiseless inductor), with
                Cl alone on OUT (pulses 1..N-1) and with the S/H tracking on OUT (pulse N);
  int_l       : integrate (cff closed), Cl alone; v(P, S) is what cff freezes on Cf;
  int_s       : integrate with the S/H tracking on OUT: OUT's noise when shb opens (pulse N);
  rst         : conversion reset (az and cfr closed), Cl alone: v(S, P) frozen on Cf when cfr opens;
  cs          : S's capacitance once az opens (C_S), from an ac current at 1 MHz.
sh.sp (.noise, ac): notac_sh in hold, B and B' brought out and held at VREF2 by ideal noiseless
  inductors at DC: v(VOUT, VREFOUT) with its 5 pF loads (the followers, their sources, the output
  rppd and the hold switches), split into: what charges B or B' (shb's junction shot noise, the
  followers' gate current), counted as its change from shb opening to the end of the frame; the
  flicker of the rest; the rest (broadband); and B's capacitance (kT/C of shb).

Terms, each referred to OUT (one pulse's OUT step is Qs/Cf, full scale after N pulses N*Qs/Cf):
  per pulse 1..N-1: q_az = C_S*v(S) frozen when az opens, q_int = Cf*v(P,S) frozen when cff opens
    (both weighted by the per-pulse auto-zero 1 us earlier), q_exc = four excitation-switch kT/C
    samples reaching S through C1, each divided by the exciter's decoupling capacitor on its node
    (XCDP in spice/notac_exc.sp);
  pulse N: q_az with the S/H on OUT, q_exc, and OUT's noise when shb opens (the held sample; what
    cff freezes later in pulse N reaches no output);
  once a conversion: v(S,P) frozen by cfr at the end of the reset (against the sample 47.5 us
    later), kT/C of shb on B in both S/H paths;
  once a frame: the S/H output's noise read once every 1 ms (flicker and broadband apart), and
    what B's leakage noise adds over the hold (read at the end of the frame, design review F7).
The once-a-conversion samples form a white 1 kS/s sequence: sqrt(100/500) of them is in 100 Hz;
the held output's noise is integrated into 100 Hz with what folds into it (notac.noise).
Every .noise contribution is checked for sign (a fully-on kit switch can give negative thermal
noise). Exits non-zero when a run fails or a figure can't be computed.
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, ROOT)
from notac import netlist, noise, step  # noqa: E402

SH = os.path.join(ROOT, "spice", "notac_sh.sp")
EXC = os.path.join(ROOT, "spice", "notac_exc.sp")

N_PULSES = 24
TICK = 125e-9
T_CDS = 8 * TICK           # az opening (tick 0) to cff opening, and to shb opening in period N (tick 8)
T_RST = 4 * TICK + 23 * 16 * TICK + 8 * TICK   # cfr opening (tick 28 of the reset) to shb opening
BANDWIDTH = 100.0
RATE = 1000.0
F_LOW = 0.1                # longest record for the held output's flicker: 10 s
T_HOLD = 1e-3 - 4e-6 - N_PULSES * 16 * TICK   # shb opening to the end of the frame (F7: read there)
SH_STEP = 0.25             # OUT - VREF2 of the S/H gain run (V)
# the excitation switches' kT/C (architecture section 5): the node a switch drives (a bridge
# capacitor at rest and about half the trim) against the rest of X, of which C1 goes to S
C_BRIDGE = 1.0e-12
C_TRIM_SHARE = 66e-15
CX = 4.8e-12               # X besides C1: sensor 4 pF, trim top plates, wiring, C1's bottom plate
# the kit's cap_cmim at its nominal: 1.5 fF/um2 and 40 aF/um of perimeter (the exciter's
# decoupling capacitor XCDP, read from spice/notac_exc.sp, for the excitation term)
MIM_AREA = 1.5e-3
MIM_PERIM = 40e-12
# the trim array's unit (notac_trim): 65 top plates on X, their far sides on driven nodes
TRIM_UNITS = 65
TRIM_UNIT_W = "1.14u"

PREAMBLE = """.include {header}
.include {netlist}
{sh_sub}
.option sparse itl1=1000 itl6=200
vdd vdd 0 {{vdd}}
vr1 vref1_s 0 0.5
rr1 vref1_s vref1 100
cr1 vref1 0 100n
von on 0 {{vdd}}
voff off 0 0
"""


def fail(msg):
    print(f"noise bench error: {msg}")
    sys.exit(1)


def spiceinit(d):
    """ngspice start-up file in the run folder: one thread, the kit's compiled models."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{m}.osdi" for m in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def subckt_text(path, name):
    """The .subckt NAME ... .ends block of a netlist file, or None."""
    with open(path) as fh:
        text = fh.read()
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    return m.group(0) if m else None


def exposed(text, name, new_name, nodes):
    """A copy of subcircuit `name` renamed `new_name` with internal `nodes` added as ports, so a
    bench can hold them (an ideal inductor gives a floating plate its DC level in .noise)."""
    lines = text.splitlines()
    head = lines[0].split()
    params = [t for t in head[2:] if "=" in t]
    ports = [t for t in head[2:] if "=" not in t]
    body = "\n".join(lines[1:])
    for n in nodes:
        if not re.search(rf"(?<![\w.]){re.escape(n)}(?![\w.])", body):
            raise ValueError(f"{name} has no node {n}")
    return "\n".join([" ".join([".subckt", new_name] + ports + list(nodes) + params), body])


def run(d, name, text, timeout=900):
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True, timeout=timeout)
    log = r.stdout + r.stderr
    with open(os.path.join(d, name + "_ngspice.log"), "w") as fh:
        fh.write(log)
    # gmin or source stepping that fails and hands over to the next method (the last for a
    # transient being its own 'Transient op') is ngspice's own fallback for a hard operating
    # point, not a failure: a point that no method finds ends in an Error line
    judged = re.sub(r"^Warning: (Dynamic gmin|True gmin|source) stepping failed\s*$", "", log,
                    flags=re.M)
    if r.returncode != 0 or re.search(r"^\s*Error", judged, re.M | re.I) or "fatal" in judged.lower() \
            or "failed" in judged.lower():
        fail(f"ngspice failed on {name}.sp (exit {r.returncode}); see {d}/{name}_ngspice.log")
    return log


def xnet(sfx, sensor, ac_ground):
    """The channel's X network besides C1 (notac_core brings C1's bottom plate): the bench sensor
    (C+ from EXP, C- from EXN, 2 pF to ground), the trim array's 65 unit top plates (their far
    sides on EXP, EXN or AVSS, all driven: to ground here, no trim charge), X's 60 fF of wiring.
    sensor = (C+, C-) in F; ac_ground: EXP and EXN on ground (the noise decks) or on exp/exn nodes."""
    cp, cm = sensor
    ep, en = ("0", "0") if ac_ground else ("exp", "exn")
    out = [f"cplus{sfx} {ep} x{sfx} {cp:.6e}", f"cminus{sfx} {en} x{sfx} {cm:.6e}",
           f"cpx{sfx} x{sfx} 0 2p", f"cest_x{sfx} x{sfx} 0 60f"]
    out += [f"xtu{k}{sfx} x{sfx} 0 cap_cmim w={TRIM_UNIT_W} l={TRIM_UNIT_W}" for k in range(TRIM_UNITS)]
    return "\n".join(out)


def step_deck(pre, c1):
    """Transient: notac_core at +FS (_p) and -FS (_n), three pulses after the conversion reset, in
    the logic's ticks; notac_sh_nz alone through track and hold at OUT = VREF2 +- SH_STEP."""
    t = [pre, ".param t0=4u tper=2u tick=125n"]
    t.append("""* controls at AVDD level, 2 ns edges, through 200 ohm (a shifter's output), logic's ticks:
* az opens at tick 0, cff closes at 1, EXP rises at 2, cff opens at 8, az closes at 9, EXP falls at 10
vaz caz_s 0 PULSE({vdd} 0 {t0} 2n 2n {9*tick-2n} {tper} 3)
raz caz_s c_az 200
vcff ccff_s 0 PULSE(0 {vdd} {t0+tick} 2n 2n {7*tick-2n} {tper} 3)
rcff ccff_s c_cff 200
* cfr opens at tick 28 of the reset, xrst at tick 26
vcfr ccfr_s 0 PWL(0 {vdd} 3.5u {vdd} 3.502u 0)
rcfr ccfr_s c_cfr 200
vxrst cxrst_s 0 PWL(0 {vdd} 3.25u {vdd} 3.252u 0)
rxrst cxrst_s c_xrst 200
xixr c_xrst c_xrst_b vdd 0 notac_inv
* EXP and EXN: 0 / 1.0 V in antiphase, 2 ns edges, 100 ohm (the exciter's switches)
vexp exp_s 0 PULSE(0 1.0 {t0+2*tick} 2n 2n {8*tick-2n} {tper} 3)
rexp exp_s exp 100
vexn exn_s 0 PULSE(1.0 0 {t0+2*tick} 2n 2n {8*tick-2n} {tper} 3)
rexn exn_s exn 100""")
    for sfx, sensor in (("_p", (1.1e-12, 0.9e-12)), ("_n", (0.9e-12, 1.1e-12))):
        t.append(f"""* ---- copy {sfx}: dC = {'+' if sfx == '_p' else '-'}100 fF ----
vr2{sfx} vr2{sfx}_s 0 1.0
rr2{sfx} vr2{sfx}_s vref2{sfx} 100
cr2{sfx} vref2{sfx} 0 100n
iib{sfx} vdd ib{sfx} 5u
rib{sfx} vdd ib{sfx} 10meg
{xnet(sfx, sensor, False)}
* xrst: X to VREF1 in the reset (notac_exc's switch)
xxrst{sfx} x{sfx} vref1 c_xrst c_xrst_b vdd 0 notac_tg wn=0.5u wp=1u
* the auto-zeroed level, as a hint to the operating point (as in the .noise decks): without it
* one copy settled on another point at ss, 85 C, passives bcs (design notes, crossing runs)
.nodeset v(s{sfx})=1.0 v(out{sfx})=1.0
xcore{sfx} x{sfx} s{sfx} out{sfx} vref2{sfx} ib{sfx} c_az c_cff c_cfr vdd 0 notac_core
xazl{sfx} out{sfx} vref2{sfx} c_az vdd 0 notac_azl
cest_out{sfx} out{sfx} 0 30f""")
    t.append(f"""* ---- notac_sh alone: OUT at VREF2 +- {SH_STEP} V through 100 ohm; track, then hold ----
* shb closed from the start, shh opens at 1 us, shs closes at 1.125 us; shb opens at 3 us, shs at
* 3.125 us, shh closes at 3.25 us (the logic's order); the held output is read at 5 us
vshb cshb 0 PWL(0 {{vdd}} 3u {{vdd}} 3.002u 0)
vshh cshh 0 PWL(0 {{vdd}} 1u {{vdd}} 1.002u 0 3.25u 0 3.252u {{vdd}})
vshs cshs 0 PWL(0 0 1.125u 0 1.127u {{vdd}} 3.125u {{vdd}} 3.127u 0)""")
    for sfx, sgn in (("_hp", "+"), ("_hn", "-")):
        t.append(f"""vr2{sfx} vr2{sfx}_s 0 1.0
rr2{sfx} vr2{sfx}_s vref2{sfx} 100
cr2{sfx} vref2{sfx} 0 100n
vt{sfx} t{sfx}_s 0 {{1.0{sgn}{SH_STEP}}}
rt{sfx} t{sfx}_s t{sfx} 100
iish{sfx} vdd ibsh{sfx} 5u
rish{sfx} vdd ibsh{sfx} 10meg
xsh{sfx} t{sfx} vref2{sfx} cshs cshb cshh vout{sfx} vrefout{sfx} ibsh{sfx} vdd 0 b{sfx} br{sfx} notac_sh_nz
clv{sfx} vout{sfx} 0 5.04p
clr{sfx} vrefout{sfx} 0 5.04p""")
    t.append(""".save v(x_p) v(s_p) v(xcore_p.p) v(out_p) v(x_n) v(s_n) v(xcore_n.p) v(out_n)
+ v(vout_hp) v(vrefout_hp) v(vout_hn) v(vrefout_hn)
.control
set num_threads=1
tran 1n 10u 0 5n
* pulse 2 (period k = 1): 1 ns before az opens (tick 0) to 1 ns before cff opens (tick 8)
let ta = 4u + 2u - 1n
let tb = 4u + 2u + 8*125n - 1n
let dxs_p_v = v(x_p) - v(s_p)
let dxs_n_v = v(x_n) - v(s_n)
meas tran xsa_p find dxs_p_v at=$&ta
meas tran xsb_p find dxs_p_v at=$&tb
meas tran xsa_n find dxs_n_v at=$&ta
meas tran xsb_n find dxs_n_v at=$&tb
let dsp_p_v = v(s_p) - v(xcore_p.p)
let dsp_n_v = v(s_n) - v(xcore_n.p)
meas tran spa_p find dsp_p_v at=$&ta
meas tran spb_p find dsp_p_v at=$&tb
meas tran spa_n find dsp_n_v at=$&ta
meas tran spb_n find dsp_n_v at=$&tb
meas tran oa_p find v(xcore_p.p) at=$&ta
meas tran ob_p find v(xcore_p.p) at=$&tb
meas tran oa_n find v(xcore_n.p) at=$&ta
meas tran ob_n find v(xcore_n.p) at=$&tb
let dh_p = v(vout_hp) - v(vrefout_hp)
let dh_n = v(vout_hn) - v(vrefout_hn)
meas tran h_p find dh_p at=5u
meas tran h_n find dh_n at=5u
* the charge through C1 (with the wiring between X and S): C1 of caps.sp times the step of V(X) - V(S)
let q_pos = {c1}*(xsb_p - xsa_p)
let q_neg = {c1}*(xsb_n - xsa_n)
let dsp_pos = spb_p - spa_p
let dsp_neg = spb_n - spa_n
let dout_pos = ob_p - oa_p
let dout_neg = ob_n - oa_n
let ksf = (h_n - h_p)/(2*{sh_step})
echo "q_pos = $&q_pos"
echo "q_neg = $&q_neg"
echo "dsp_pos = $&dsp_pos"
echo "dsp_neg = $&dsp_neg"
echo "dout_pos = $&dout_pos"
echo "dout_neg = $&dout_neg"
echo "ksf = $&ksf"
.endc
.end
""".replace("{c1}", f"{c1:.6e}").replace("{sh_step}", f"{SH_STEP}"))
    return "* notac noise bench: step of the core and gain of the S/H\n" + "\n".join(t)


def core_copy(sfx, az, cff, cfr, load_sh, hold_p, hold_s):
    """notac_core_nz (P brought out) in one state, with its own VREF2 network and bias, the X
    network to ground, X's DC from VREF1 through 1 GH; OUT loaded by Cl (inside the core), the
    channel's 30 fF of OUT wiring and, when load_sh, notac_sh tracking (shs, shb closed, shh open)
    with its bias and 5 pF output loads. hold_p: P's DC from VREF2 through 1 GH (P floating);
    hold_s: S's DC from OUT through 1 GH (S holds charge only, as after an auto-zero)."""
    lv = {True: "on", False: "off"}
    t = [f"""* ---- {sfx[1:]}: az {lv[az]}, cff {lv[cff]}, cfr {lv[cfr]}{', S/H tracking on OUT' if load_sh else ''} ----
iib{sfx} vdd ib{sfx} 5u
rib{sfx} vdd ib{sfx} 10meg
{xnet(sfx, (1e-12, 1e-12), True)}
lx{sfx} x{sfx} vref1 1g
xcore{sfx} x{sfx} s{sfx} out{sfx} vref2 ib{sfx} {lv[az]} {lv[cff]} {lv[cfr]} vdd 0 p{sfx} notac_core_nz
xazl{sfx} out{sfx} vref2 {lv[az]} vdd 0 notac_azl
cest_out{sfx} out{sfx} 0 30f"""]
    if hold_p:
        t.append(f"lp{sfx} p{sfx} vref2 1g")
    if hold_s:
        t.append(f"ls{sfx} out{sfx} s{sfx} 1g")
    if load_sh:
        t.append(f"""iish{sfx} vdd ibsh{sfx} 5u
rish{sfx} vdd ibsh{sfx} 10meg
xsh{sfx} out{sfx} vref2 on on off vout{sfx} vrefout{sfx} ibsh{sfx} vdd 0 b{sfx} br{sfx} notac_sh_nz
clv{sfx} vout{sfx} 0 5.04p
clr{sfx} vrefout{sfx} 0 5.04p""")
    return "\n".join(t)


# the core's states, one deck each (a deck with all six copies took 3.5 minutes a .noise analysis
# on the extracted core, whose fingers are devices of their own): (name, copy's suffix, its
# switches az, cff, cfr, S/H on OUT, P held, S held, the output)
STATES = [("az_l", "_azl", True, False, False, False, True, False, "v(s_azl)"),
          ("az_s", "_azs", True, False, False, True, True, False, "v(s_azs)"),
          ("int_l", "_intl", False, True, False, False, False, True, "v(p_intl,s_intl)"),
          ("out_s", "_ints", False, True, False, True, False, True, "v(out_ints)"),
          ("rst", "_rst", True, False, True, False, False, False, "v(s_rst,p_rst)")]


def noise_deck(pre, d, state):
    """.noise of one of the core's states (STATES)."""
    name, sfx, az, cff, cfr, load_sh, hold_p, hold_s, node = state
    t = [f"* notac noise bench: the core in state {name}", pre,
         "vref vref_s 0 dc 1.0 ac 1", "rref vref_s vref2 100", "cref vref2 0 100n",
         f".nodeset v(s{sfx})=1.0 v(out{sfx})=1.0",
         core_copy(sfx, az, cff, cfr, load_sh, hold_p, hold_s),
         ".control", "set num_threads=1", "op",
         f"noise {node} vref dec 20 10 1g 1", "setplot noise1",
         f"wrdata {d}/{name}.dat onoise_spectrum", "setplot noise2",
         f"print all > {d}/{name}_dev.txt", ".endc", ".end"]
    return "\n".join(t) + "\n"


def cs_deck(pre):
    """ac at 1 MHz: S's capacitance once az opens (C_S), from a current into S."""
    t = ["* notac noise bench: C_S", pre,
         "vref vref_s 0 dc 1.0 ac 0", "rref vref_s vref2 100", "cref vref2 0 100n",
         ".nodeset v(s_cs)=1.0 v(out_cs)=1.0",
         core_copy("_cs", False, False, False, False, True, True),
         "icin 0 s_cs dc 0 ac 1",
         ".control", "set num_threads=1", "op", "ac lin 1 1meg 1meg",
         "let c_s = 1/(2*pi*1e6*abs(v(s_cs)))", 'echo "c_s_f = $&c_s"', ".endc", ".end"]
    return "\n".join(t) + "\n"


def caps_deck(pre):
    """ac at 1 MHz: the charge into S a volt on X and a volt on P, with S held (every switch open)."""
    return f"""* notac noise bench: C1 and Cf of the core as it is netlisted (with its wiring)
{pre}
vref vref2 0 1.0
iib vdd ib 5u
rib vdd ib 10meg
vx x 0 dc 0.5 ac 0
vp p 0 dc 1.0 ac 0
vs s 0 dc 1.0 ac 0
xcore x s out vref2 ib off off off vdd 0 p notac_core_nz
.control
set num_threads=1
op
alter vx acmag=1
ac lin 1 1meg 1meg
let c1x = abs(i(vs))/(2*pi*1e6)
echo "c1_f = $&c1x"
alter vx acmag=0
alter vp acmag=1
ac lin 1 1meg 1meg
let cfp = abs(i(vs))/(2*pi*1e6)
echo "cf_ac_f = $&cfp"
.endc
.end
"""


def sh_deck(pre, d):
    return f"""* notac noise bench: the S/H in hold
{pre}
vref vref_s 0 dc 1.0 ac 1
rref vref_s vref2 100
cref vref2 0 100n
iish vdd ibsh 5u
rish vdd ibsh 10meg
* hold: shs and shb open, shh closed; OUT (t_in) at VREF2; B and B' held at VREF2 at DC only
xsh vref2 vref2 off off on vout vrefout ibsh vdd 0 b br notac_sh_nz
lb b vref2 1e15
lbr br vref2 1e15
clv vout 0 5.04p
clr vrefout 0 5.04p
ib 0 b dc 0 ac 0
.control
set num_threads=1
set filetype=ascii
op
noise v(vout,vrefout) vref dec 20 0.01 1g 1
setplot noise1
wrdata {d}/sh.dat onoise_spectrum
write {d}/sh_n1.raw
setplot noise2
print all > {d}/sh_dev.txt
alter vref acmag=0
alter ib acmag=1
ac lin 1 1meg 1meg
let cb = 1/(2*pi*1e6*abs(v(b)))
echo "c_b_f = $&cb"
.endc
.end
"""


def device_terms(path):
    """Integrated per-device output noise from a `print all` of a noise2-type plot: name -> value."""
    terms = {}
    with open(path) as fh:
        for line in fh:
            m = re.match(r"^\s*(\S+)\s*=\s*(\S+)", line)
            if m:
                try:
                    terms[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    if not terms:
        raise ValueError(f"{path}: no per-device noise terms")
    return terms


def check_signs(terms, what):
    bad = {k: v for k, v in terms.items() if v < 0.0}
    if bad:
        fail(f"{what}: negative noise contribution(s) {bad}")
    print(f"sign check {what}: {len(terms)} contributions, none negative")


def held_plate_source(name):
    """A noise source that charges the floating plate B or B' in hold (shb's junctions and
    channel, the followers' gate currents): its effect is the change since shb opened."""
    n = name.lower()
    return ".xshb." in n or ".xshbr." in n or (
        (".xmpf." in n or ".xmpfr." in n) and n.endswith(("_igig", "_igs", "_igd")))


def echo_value(log, name):
    vals = step.read_figures(log, [name])
    return vals[name]


def main():
    d = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not (d and header and net and temp):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set")
    temp_c = float(temp)
    spiceinit(d)
    try:
        core_sub = subckt_text(net, "notac_core")
        if core_sub is None:
            raise ValueError("notac_core is not in the bench's netlist (list it in the bench's cell)")
        sh_sub = subckt_text(net, "notac_sh")
        sh_from = "the bench's netlist"
        if sh_sub is None:
            sh_sub = subckt_text(SH, "notac_sh")
            sh_from = "spice/notac_sh.sp (notac_sh is not among the bench's cells)"
        if core_sub is None or sh_sub is None:
            raise ValueError("notac_core or notac_sh not found")
        subs = exposed(core_sub, "notac_core", "notac_core_nz", ["p"]) + "\n" + \
            exposed(sh_sub, "notac_sh", "notac_sh_nz", ["b", "br"])
    except (OSError, ValueError) as exc:
        fail(str(exc))
    print(f"note: notac_core as the bench's netlist holds it; notac_sh from {sh_from}")
    pre = PREAMBLE.format(header=header, netlist=net, sh_sub=subs)

    # ---- the exciter's decoupling capacitor on EXP (and EXN) ----
    try:
        w = netlist.instance_value(EXC, "XCDP", "w")
        ln = netlist.instance_value(EXC, "XCDP", "l")
    except (OSError, ValueError) as exc:
        fail(str(exc))
    c_dec = MIM_AREA * w * ln + MIM_PERIM * 2 * (w + ln)

    # ---- C1 and Cf of the core, with its wiring ----
    log = run(d, "caps", caps_deck(pre))
    try:
        c1 = echo_value(log, "c1_f")
        cf_ac = echo_value(log, "cf_ac_f")
    except step.StepError as exc:
        fail(f"caps run: {exc}")
    if not (1e-12 < c1 < 20e-12 and 1e-12 < cf_ac < 20e-12):
        fail(f"caps run: C1 = {c1:g} F, Cf = {cf_ac:g} F: not the core's capacitors")

    # ---- the step: Qs, Cf, and the S/H's gain ----
    log = run(d, "step", step_deck(pre, c1))
    try:
        fig = step.read_figures(log, ["q_pos", "q_neg", "dsp_pos", "dsp_neg", "dout_pos",
                                      "dout_neg", "ksf"])
        qs = step.signal_charge(fig["q_pos"], fig["q_neg"])
        cf = step.feedback_capacitance(fig["q_pos"], fig["q_neg"], fig["dsp_pos"], fig["dsp_neg"])
    except step.StepError as exc:
        fail(f"step run: {exc}")
    ksf = fig["ksf"]
    if not 0.9 < ksf < 1.05:
        fail(f"S/H gain k*Gsf = {ksf:g}: not a working S/H")
    v_step = qs / cf                               # OUT step a pulse at full scale
    out_step = 0.5 * (fig["dout_neg"] - fig["dout_pos"])   # P's step (P is OUT from cff closing)

    # ---- the core's states ----
    for state in STATES:
        run(d, "noise_" + state[0], noise_deck(pre, d, state))
    log = run(d, "cs", cs_deck(pre))
    try:
        c_s = echo_value(log, "c_s_f")
        spec = {k: noise.read_spectrum(os.path.join(d, k + ".dat"))
                for k in ("az_l", "az_s", "int_l", "out_s", "rst")}
        for k in spec:
            check_signs(device_terms(os.path.join(d, k + "_dev.txt")), k)
    except (OSError, ValueError) as exc:
        fail(str(exc))
    v_az_l = noise.sampled_rms(*spec["az_l"], T_CDS)
    v_az_s = noise.sampled_rms(*spec["az_s"], T_CDS)
    v_cf_l = noise.sampled_rms(*spec["int_l"], T_CDS)
    v_out_s = noise.sampled_rms(*spec["out_s"], T_CDS)
    v_rst = noise.sampled_rms(*spec["rst"], T_RST)

    # ---- the S/H in hold ----
    log = run(d, "sh", sh_deck(pre, d))
    try:
        c_b = echo_value(log, "c_b_f")
        f_sh, d_sh = noise.read_spectrum(os.path.join(d, "sh.dat"))
        check_signs(device_terms(os.path.join(d, "sh_dev.txt")), "sh")
        f_r, total_r, grp = noise.split_contributions(os.path.join(d, "sh_n1.raw"), [
            ("hold", held_plate_source), ("flicker", lambda n: n.endswith("_flicker"))])
        if f_r.shape != f_sh.shape or abs(total_r[-1] - d_sh[-1]) > 1e-6 * d_sh[-1] + 1e-30:
            raise ValueError("sh: the raw file and the spectrum disagree")
        v_hold = noise.increment_rms(f_r, grp["hold"], T_HOLD)
        var_fl = noise.sampled_band_variance(f_r, grp["flicker"], RATE, BANDWIDTH, F_LOW)
        var_bb = noise.sampled_band_variance(f_r, grp["rest"], RATE, BANDWIDTH, F_LOW)
    except (OSError, ValueError) as exc:
        fail(str(exc))

    # ---- terms, referred to OUT ----
    c_node = C_BRIDGE + C_TRIM_SHARE
    c_rest = CX + c1 - c_node
    q_exc = 2.0 * noise.excitation_charge(temp_c, c_node, c_rest, c1, c_dec)   # 4 samples: sqrt(4)
    q_az_l, q_az_s, q_int_l = c_s * v_az_l, c_s * v_az_s, cf * v_cf_l
    q_pulse = noise.rss(q_az_l, q_int_l, q_exc)                 # pulses 1..N-1
    q_last = noise.rss(q_az_s, q_exc, cf * v_out_s)             # pulse N: shb samples OUT
    q_conv = noise.conversion_charge(q_pulse, N_PULSES, q_last)
    v_sh_ktc = math.sqrt(2.0) * noise.ktc_voltage(temp_c, c_b) / ksf   # both paths, OUT-referred
    band = noise.band_factor(BANDWIDTH, RATE)

    def mg(v_out, in_band=False):
        return noise.out_voltage_to_mg(v_out, N_PULSES, v_step) * (1.0 if in_band else band)

    terms = {
        "pulses_mg": mg(math.sqrt(N_PULSES - 1) * q_pulse / cf),
        "pulse_az_mg": mg(math.sqrt(N_PULSES - 1) * q_az_l / cf),
        "pulse_int_mg": mg(math.sqrt(N_PULSES - 1) * q_int_l / cf),
        "pulse_exc_mg": mg(math.sqrt(N_PULSES) * q_exc / cf),
        "last_pulse_mg": mg(q_last / cf),
        "rst_mg": mg(v_rst),
        "sh_ktc_mg": mg(v_sh_ktc),
        "sh_flicker_mg": mg(math.sqrt(var_fl) / ksf, in_band=True),
        "sh_broadband_mg": mg(math.sqrt(var_bb) / ksf, in_band=True),
        "sh_hold_mg": mg(v_hold / ksf),
    }
    total = noise.rss(mg(q_conv / cf), terms["rst_mg"], terms["sh_ktc_mg"],
                      terms["sh_flicker_mg"], terms["sh_broadband_mg"], terms["sh_hold_mg"])

    print("note: noise_mg is an estimate from .noise plus kT/C terms, not a periodic noise analysis "
          "(ngspice has none); OUT carries Cl alone in pulses 1..N-1 and the S/H from period N-1 on; "
          "Qs and Cf come from a step of notac_core at this corner; the S/H output's noise is read "
          f"once a frame, its flicker from {F_LOW:g} Hz")
    figs = {
        "c1_pf": c1 * 1e12, "cf_ac_pf": cf_ac * 1e12, "c_dec_exc_pf": c_dec * 1e12,
        "qs_fs_fc": qs * 1e15, "cf_pf": cf * 1e12, "out_step_mv": v_step * 1e3,
        "out_step_seen_mv": out_step * 1e3, "ksf": ksf, "c_s_pf": c_s * 1e12, "c_b_pf": c_b * 1e12,
        "v_az_l_uv": v_az_l * 1e6, "v_az_s_uv": v_az_s * 1e6, "v_cf_l_uv": v_cf_l * 1e6,
        "v_out_s_uv": v_out_s * 1e6, "v_rst_uv": v_rst * 1e6,
        "q_az_l_fc": q_az_l * 1e15, "q_az_s_fc": q_az_s * 1e15, "q_int_l_fc": q_int_l * 1e15,
        "q_exc_fc": q_exc * 1e15, "q_pulse_fc": q_pulse * 1e15, "q_last_fc": q_last * 1e15,
        "q_conv_fc": q_conv * 1e15,
        "v_sh_fl_uv": math.sqrt(var_fl) * 1e6, "v_sh_bb_uv": math.sqrt(var_bb) * 1e6,
        "v_sh_hold_uv": v_hold * 1e6,
    }
    figs.update(terms)
    figs["noise_mg"] = total
    for k, v in figs.items():
        if not (v == v) or v < 0 and k not in ("ksf",):
            fail(f"figure {k} could not be computed ({v})")
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
