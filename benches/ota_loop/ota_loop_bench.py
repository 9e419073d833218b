#!/usr/bin/env python3
"""ota_loop bench (command): loop gain and phase margin of the drawn notac_core, integrating and
unity-gain auto-zero, by Tian's two-injection method at the OTA's - input gate.

Under sign-off, $SIGNOFF_NETLIST holds notac_core as extracted from its layout (capacitance only):
one flat cell in which S and the gates of the input pair's - half are one net. The bench writes a
copy of that cell in which those gates (every MOS gate on s) are moved to a new port g, and puts
the probe between s and g: a 0 V source vinj (voltage injection) and a current source iinj into s
(current injection). The wiring capacitance of S stays on s, with C1, Cf, the az switch and the
S side of the probe, as it would in the drawn cell. The DC operating point is unchanged.
T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), with v = v(s) and i = i(vinj) of the voltage (1)
and current (2) injections; positive at DC for negative feedback.

Configurations (two copies of the core, each with its own bias), the channel's conditions:
  integrating: cff closed, az and cfr open; S held at OUT's DC level by 1 GH (open at every ac
               frequency used), as after an auto-zero;
  auto-zero:   az and cfr closed, cff open (the conversion reset's, the heavier one on S: Cf
               from S to VREF2).
Both: the channel's auto-zero load on OUT (notac_azl, switched with az), X on 4.2 pF (sensor, parasitics, trim; the bench model of benches/core_tran.sp) held at
VREF1 by 1 GH, OUT loaded by the core's Cl and the S/H's Cs = 4 pF (a cap_cmim, as in the channel),
VREF2 and VREF1 through 100 ohm with 100 nF, 5 uA into ib with 10 Mohm.
--core-alone leaves the auto-zero load out: the drawn core's own configuration judges the drawn
cell alone (notac_azl is not drawn). In the integrating configuration, the one its row judges,
the load's switch is open and loads OUT only by its off capacitance, a few fF beside Cl and Cs.
Prints pm_int_deg, pm_az_deg, ugf_int_mhz, ugf_az_mhz, loop_gain_1khz_int_db. Exits non-zero
when the run fails, a figure is missing, or the cell cannot be broken (a hierarchical netlist,
as under --schematic: the break needs the flat extraction).
"""
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, ROOT)
from notac import netlist, spicerun  # noqa: E402

FIGURES = ["pm_int_deg", "pm_az_deg", "ugf_int_mhz", "ugf_az_mhz", "loop_gain_1khz_int_db"]

DECK = """* ota_loop: written by benches/ota_loop/ota_loop_bench.py
.include {header}
.include {netlist}
{core}
.option sparse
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
{copies}
.control
op
print v(out_i) v(s_i) v(out_a) v(s_a)
alter vinj_i acmag=1
alter vinj_a acmag=1
ac dec 40 100 1g
alter vinj_i acmag=0
alter vinj_a acmag=0
alter iinj_i acmag=1
alter iinj_a acmag=1
ac dec 40 100 1g
let ti = -1/(1-1/(2*(ac1.i(vinj_i)*ac2.v(s_i)-ac1.v(s_i)*ac2.i(vinj_i))+ac1.v(s_i)+ac2.i(vinj_i)))
let ta = -1/(1-1/(2*(ac1.i(vinj_a)*ac2.v(s_a)-ac1.v(s_a)*ac2.i(vinj_a))+ac1.v(s_a)+ac2.i(vinj_a)))
let tim = abs(ti)
let tam = abs(ta)
let tip = 180/pi*cph(ti)
let tap = 180/pi*cph(ta)
meas ac ugf_i when tim=1 fall=1
meas ac ugf_a when tam=1 fall=1
meas ac ph_i find tip when tim=1 fall=1
meas ac ph_a find tap when tam=1 fall=1
meas ac t1k_i find tim at=1e3
let pm_int_deg = 180 + ph_i
let pm_az_deg = 180 + ph_a
let ugf_int_mhz = ugf_i/1e6
let ugf_az_mhz = ugf_a/1e6
let loop_gain_1khz_int_db = 20*log10(t1k_i)
echo "pm_int_deg = $&pm_int_deg"
echo "pm_az_deg = $&pm_az_deg"
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "loop_gain_1khz_int_db = $&loop_gain_1khz_int_db"
.endc
.end
"""

COPY = """* ---- {what} ----
iib_{s} vdd ib_{s} 5u
rib_{s} vdd ib_{s} 10meg
xcore_{s} x_{s} s_{s} out_{s} vref2 ib_{s} {az} {cff} {cfr} vdd 0 g_{s} notac_core_brk
{azl}vinj_{s} s_{s} g_{s} dc 0 ac 0
iinj_{s} 0 s_{s} dc 0 ac 0
cx_{s} x_{s} 0 4.2p
lx_{s} x_{s} vref1 1g
xcs_{s} out_{s} 0 cap_cmim w=51.6u l=51.6u
"""


def fail(msg):
    print(f"ota_loop bench error: {msg}")
    sys.exit(1)


AZL = "xazl_{s} out_{s} vref2 {az} vdd 0 notac_azl\n"


def main(argv):
    core_alone = "--core-alone" in argv[1:]
    unknown = [x for x in argv[1:] if x != "--core-alone"]
    if unknown:
        fail(f"unknown argument {unknown[0]}")
    try:
        d, header, net = spicerun.bench_env()
        with open(net) as fh:
            block = netlist.subckt_block(fh.read(), "notac_core")
        core, moved = netlist.break_gates(block, "notac_core_brk", "s", "g")
        azl = {s: "" if core_alone else AZL.format(s=s, az=az) for s, az in (("i", "off"), ("a", "on"))}
        copies = COPY.format(what="integrating: cff closed, az and cfr open; S held at OUT's DC "
                             "level", s="i", az="off", cff="on", cfr="off", azl=azl["i"])
        copies += "lhold_i out_i s_i 1g\n"
        copies += COPY.format(what="auto-zero: az and cfr closed, cff open", s="a", az="on",
                              cff="off", cfr="on", azl=azl["a"])
        spicerun.spiceinit(d)
        deck = DECK.format(header=header, netlist=net, core=core, copies=copies)
        vals = spicerun.run(d, "ota_loop", deck, FIGURES)
    except (OSError, ValueError, spicerun.RunError) as exc:
        fail(str(exc))
    print(f"gates moved to the probe: {moved} MOS on s")
    for n in FIGURES:
        print(f"{n} = {vals[n]:.6g}")


if __name__ == "__main__":
    main(sys.argv)
