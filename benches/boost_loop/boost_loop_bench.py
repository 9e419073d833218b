#!/usr/bin/env python3
"""boost_loop bench (command): loop gain of the OTA's gain-boost loop (XMBF diode level shift, XMBA
common source, node cnb driving the output cascode XMN4's gate) in the drawn notac_core (design review R7).

Under sign-off, $SIGNOFF_NETLIST holds notac_core as extracted from its layout (capacitance only).
The bench writes a copy of that cell in which the gates of XMN4 (every MOS gate on the boost
output xota_cnb) are moved to a new port cnbg, with xota_cnb itself brought out, and breaks the
loop there by Tian's two injections: a 0 V source vinj from cnb to cnbg (voltage), then a current
into cnb (the driving side). The DC operating point is unchanged; the wiring of cnb stays on cnb.
T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), v = v(cnb), i = i(vinj); positive at DC for
negative feedback; pm = 180 + phase(T) at |T| = 1.
(The schematic's check of the method, in doc/notes-ota.md: a second break, ls to XMBA's gate,
agreed within 1.5 deg; a voltage-only break, 1 GH + 1 F at XMN4's gate, did not.)

The core, with the channel's auto-zero load on OUT (notac_azl, switched with az), sits in the
channel's integrating configuration (cff closed, az and cfr open, 4.2 pF on
X held at VREF1 by 1 GH, Cs = 4 pF on OUT besides the core's Cl), the main loop closed as in use,
S held through 1 GH by a servo that puts OUT at 1.0 V (VREF2), then at the swing's ends 0.4 and
1.6 V (F5: XMN4 and XMP6 have the least headroom there). A second copy sits in the conversion
reset's auto-zero (az and cfr closed, cff open).
Prints pm_deg (least over the three OUT levels, integrating), ugf_mhz (at that level),
dc_gain_db (T at 100 Hz, OUT = 1.0 V), f2_int_v and cnb_int_v (the boost loop's levels there),
pm_az_deg, ugf_az_mhz and dc_gain_az_db. Exits non-zero when a run fails, a figure is missing,
or the cell cannot be broken (the break needs the flat extraction).
"""
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, ROOT)
from notac import netlist, spicerun  # noqa: E402

FIGURES = ["pm_deg", "ugf_mhz", "dc_gain_db", "f2_int_v", "cnb_int_v", "pm_az_deg",
           "ugf_az_mhz", "dc_gain_az_db"]

DECK = """* boost_loop: written by benches/boost_loop/boost_loop_bench.py
.include {header}
.include {netlist}
{core}
.option sparse
* a start for Newton near the intended state (the op reads f2 and cnb back and prints them): from
* nothing, gmin and source stepping and the transient op all stopped at mos_sf, -40 C (timestep too
* small at vref2), where the same core powers up into that state (ota_start)
.nodeset v(xcore_i.xota_f2)=0.21 v(cnb_i)=0.97 v(xcore_a.xota_f2)=0.21 v(cnb_a)=0.97
+ v(out_i)=1.0 v(out_a)=1.0 v(s_i)=1.0 v(s_a)=1.0
vdd vdd 0 {{vdd}}
* VREF2 through 100 ohm with 100 nF to ground
vref vref_s 0 1.0
rref vref_s vref2 100
cref vref2 0 100n
* VREF1 (X's level after the conversion reset) through 100 ohm with 100 nF
vr1 vref1_s 0 0.5
rr1 vref1_s vref1 100
cr1 vref1 0 100n
* control levels (static in ac): on = vdd, off = 0
von on 0 {{vdd}}
voff off 0 0

* ---- integrating: cff closed, az and cfr open ----
iib_i vdd ib_i 5u
rib_i vdd ib_i 10meg
xcore_i x_i s_i out_i vref2 ib_i off on off vdd 0 cnb_i cnbg_i notac_core_bst
xazl_i out_i vref2 off vdd 0 notac_azl
vinj_i cnb_i cnbg_i dc 0 ac 0
iinj_i 0 cnb_i dc 0 ac 0
cx_i x_i 0 4.2p
lx_i x_i vref1 1g
xcs_i out_i 0 cap_cmim w=51.6u l=51.6u
* DC hold of S through a servo that sets OUT to vset (open at every ac frequency used); bounded
* to +-50 mV around VREF2 (unbounded, the operating point found S at -0.92 V with the open az
* switch's NMOS on and OUT stuck at 0.21 V, a state of the bench only)
vset set 0 1.0
efb fb 0 value = {{1.0 + 0.05*tanh(200*(v(out_i) - v(set)))}}
lhold fb s_i 1g

* ---- auto-zero: az and cfr closed, cff open ----
iib_a vdd ib_a 5u
rib_a vdd ib_a 10meg
xcore_a x_a s_a out_a vref2 ib_a on off on vdd 0 cnb_a cnbg_a notac_core_bst
xazl_a out_a vref2 on vdd 0 notac_azl
vinj_a cnb_a cnbg_a dc 0 ac 0
iinj_a 0 cnb_a dc 0 ac 0
cx_a x_a 0 4.2p
lx_a x_a vref1 1g
xcs_a out_a 0 cap_cmim w=51.6u l=51.6u

.control
{levels}
* ---- auto-zero copy (OUT = S near VREF2) ----
alter vinj_a acmag=1
ac dec 40 100 10g
alter vinj_a acmag=0
alter iinj_a acmag=1
ac dec 40 100 10g
let ta = -1/(1-1/(2*(ac7.i(vinj_a)*ac8.v(cnb_a)-ac7.v(cnb_a)*ac8.i(vinj_a))+ac7.v(cnb_a)+ac8.i(vinj_a)))
let tam = abs(ta)
let tap = 180/pi*cph(ta)
meas ac ugf_a when tam=1 fall=1
meas ac ph_a find tap when tam=1 fall=1
meas ac t0_a find tam at=100
let pm_az_deg = 180 + ph_a
let ugf_az_mhz = ugf_a/1e6
let dc_gain_az_db = 20*log10(t0_a)
* the integrating margin is the least of the three levels
let pm_deg = ac2.pm_m
let ugf_mhz = ac2.ugfm_m
if ac4.pm_l < pm_deg
  let pm_deg = ac4.pm_l
  let ugf_mhz = ac4.ugfm_l
end
if ac6.pm_h < pm_deg
  let pm_deg = ac6.pm_h
  let ugf_mhz = ac6.ugfm_h
end
let dc_gain_db = ac2.dc_m
let f2_int_v = op1.f2_m
let cnb_int_v = op1.cnb_m
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "f2_int_v = $&f2_int_v"
echo "cnb_int_v = $&cnb_int_v"
echo "pm_az_deg = $&pm_az_deg"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "dc_gain_az_db = $&dc_gain_az_db"
.endc
.end
"""

# one OUT level of the integrating copy: op, then the two injections (plots opK, acJ, acJ+1);
# unrolled, since a new vector cannot be made in the const plot from a loop
LEVEL = """* ---- OUT = {v} V ----
alter vset dc = {v}
op
let out_{k} = v(out_i)
let f2_{k} = v(xcore_i.xota_f2)
let cnb_{k} = v(cnb_i)
echo "op, integrating: OUT $&out_{k} V, f2 $&f2_{k} V, cnb $&cnb_{k} V"
alter vinj_i acmag=1
ac dec 40 100 10g
alter vinj_i acmag=0
alter iinj_i acmag=1
ac dec 40 100 10g
alter iinj_i acmag=0
let t_{k} = -1/(1-1/(2*(ac{a}.i(vinj_i)*ac{b}.v(cnb_i)-ac{a}.v(cnb_i)*ac{b}.i(vinj_i))+ac{a}.v(cnb_i)+ac{b}.i(vinj_i)))
let tm_{k} = abs(t_{k})
let tp_{k} = 180/pi*cph(t_{k})
meas ac ugf_{k} when tm_{k}=1 fall=1
meas ac ph_{k} find tp_{k} when tm_{k}=1 fall=1
meas ac t0_{k} find tm_{k} at=100
let pm_{k} = 180 + ph_{k}
let ugfm_{k} = ugf_{k}/1e6
let dc_{k} = 20*log10(t0_{k})
echo "boost loop, integrating at OUT = {v} V: pm $&pm_{k} deg, ugf $&ugfm_{k} MHz, T(100 Hz) $&dc_{k} dB"
"""


def fail(msg):
    print(f"boost_loop bench error: {msg}")
    sys.exit(1)


def main():
    try:
        d, header, net = spicerun.bench_env()
        with open(net) as fh:
            block = netlist.subckt_block(fh.read(), "notac_core")
        core, moved = netlist.break_gates(block, "notac_core_bst", "xota_cnb", "cnbg")
        levels = "".join(LEVEL.format(v=v, k=k, a=a, b=a + 1)
                         for v, k, a in ((1.0, "m", 1), (0.4, "l", 3), (1.6, "h", 5)))
        spicerun.spiceinit(d)
        deck = DECK.format(header=header, netlist=net, core=core, levels=levels)
        vals = spicerun.run(d, "boost_loop", deck, FIGURES)
    except (OSError, ValueError, spicerun.RunError) as exc:
        fail(str(exc))
    print(f"gates moved to the probe: {moved} MOS on xota_cnb")
    for n in FIGURES:
        print(f"{n} = {vals[n]:.6g}")


if __name__ == "__main__":
    main()
