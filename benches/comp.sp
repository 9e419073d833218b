* comp: notac_comp bench. Inputs from sources through the S/H output network (rppd 1 um x 12 um,
* about 3.2 kohm, and 5 pF on each input), clk at AVDD level at 1 MHz (2 ns edges, 100 ohm),
* q loaded by a kit inverter on DVDD (the logic's input).
* Run 1-3 (vcm = 1.4, 2.0, 2.7 V): six cycles with vd = inp - inn = +2, -2, -2, +2, -2, +2 mV,
* changed while clk is low; q is checked at the end of each evaluation and again just before the
* next edge (it must hold). Then three cycles at -20, +20, -20 mV. Prints for each common mode:
* ok (1 = all twelve checks right), decide_ns (clk edge at 1.5 V to q at 0.54 V, worse of the
* rise in cycle 7 and the fall in cycle 8, 20 mV input), i_idle_na (AVDD + DVDD current with clk
* low, after a decision) and i_comp_ua (AVDD current averaged over a 1 us cycle).
* Run 4 (vcm = 1.8 V, near VREFOUT): vd ramps -20 -> +20 -> -20 mV over 80 cycles; the input
* offset is the mean of the up and down trip points (resolution 1 mV a cycle): offset_mv, hyst_mv.
.param vcm=2.0 ramp=0
vdd vdd 0 {vdd}
vdv dvdd 0 {dvdd}
vdda vdd vdd_c 0
vddd dvdd dvdd_c 0
* inputs: in runs 1-3 vd steps while clk is low (2 ns edges); in run 4 a triangle of +-20 mV
* (two sources in series on each side: steps scaled by 1 - ramp, triangle by ramp)
vinp sp sp0 PWL(0 {vcm+(1-ramp)*1m} 0.8u {vcm+(1-ramp)*1m} 0.802u {vcm-(1-ramp)*1m}
+ 2.8u {vcm-(1-ramp)*1m} 2.802u {vcm+(1-ramp)*1m} 3.8u {vcm+(1-ramp)*1m} 3.802u {vcm-(1-ramp)*1m}
+ 4.8u {vcm-(1-ramp)*1m} 4.802u {vcm+(1-ramp)*1m} 5.8u {vcm+(1-ramp)*1m} 5.802u {vcm-(1-ramp)*10m}
+ 6.8u {vcm-(1-ramp)*10m} 6.802u {vcm+(1-ramp)*10m} 7.8u {vcm+(1-ramp)*10m} 7.802u {vcm-(1-ramp)*10m})
vinn sn sn0 PWL(0 {vcm-(1-ramp)*1m} 0.8u {vcm-(1-ramp)*1m} 0.802u {vcm+(1-ramp)*1m}
+ 2.8u {vcm+(1-ramp)*1m} 2.802u {vcm-(1-ramp)*1m} 3.8u {vcm-(1-ramp)*1m} 3.802u {vcm+(1-ramp)*1m}
+ 4.8u {vcm+(1-ramp)*1m} 4.802u {vcm-(1-ramp)*1m} 5.8u {vcm-(1-ramp)*1m} 5.802u {vcm+(1-ramp)*10m}
+ 6.8u {vcm+(1-ramp)*10m} 6.802u {vcm-(1-ramp)*10m} 7.8u {vcm-(1-ramp)*10m} 7.802u {vcm+(1-ramp)*10m})
vrp sp0 0 PWL(0 {-ramp*10m} 0.5u {-ramp*10m} 40.5u {ramp*10m} 80.5u {-ramp*10m})
vrn sn0 0 PWL(0 {ramp*10m} 0.5u {ramp*10m} 40.5u {-ramp*10m} 80.5u {ramp*10m})
* the S/H output network: rppd and 5 pF
XRp sp inp 0 rppd w=1u l=12u
XRn sn inn 0 rppd w=1u l=12u
cp inp 0 5p
cn inn 0 5p
* clock: rises at 0.1 us + k us, high for 0.5 us
vck ck 0 PULSE(0 {vdd} 0.1u 2n 2n 0.498u 1u)
rck ck clk 100
xdut inp inn clk q dvdd_c vdd_c 0 notac_comp
* next stage: a kit inverter on DVDD
xload qn q dvdd 0 sg13g2_inv_1
.control
save v(q) v(clk) v(inp) v(inn) i(vdda) i(vddd)
foreach cm 1.4 2.0 2.7
alterparam vcm=$cm
alterparam ramp=0
reset
* reset drops the save list: issue it again
save v(q) v(clk) v(inp) v(inn) i(vdda) i(vddd)
tran 1n 9.1u
* expected q after cycles 0..5: 1 0 0 1 0 1
let okv = 1
let expct = vector(6)
let expct[0] = 1
let expct[1] = 0
let expct[2] = 0
let expct[3] = 1
let expct[4] = 0
let expct[5] = 1
let kk = 0
while kk < 6
  let ta = kk*1u + 0.59u
  let tb = kk*1u + 1.09u
  meas tran qa find v(q) at=$&ta
  meas tran qb find v(q) at=$&tb
  let good = ((qa gt 0.54) eq expct[kk]) and ((qb gt 0.54) eq expct[kk])
  let okv = okv and good
  let kk = kk + 1
end
let ok = okv
echo "ok = $&ok"
* cycles 6 to 8 at -20, +20, -20 mV (beyond any offset): q rises in 7 and falls in 8
meas tran d7 trig v(clk) val=1.5 td=7.05u rise=1 targ v(q) val=0.54 td=7.05u rise=1
meas tran d8 trig v(clk) val=1.5 td=8.05u rise=1 targ v(q) val=0.54 td=8.05u fall=1
let decide_ns = max(d7, d8)*1e9
echo "decide_ns = $&decide_ns"
let itot = i(vdda) + i(vddd)
meas tran iidle avg itot from=5.8u to=6.05u
let i_idle_na = iidle*1e9
echo "i_idle_na = $&i_idle_na"
meas tran icyc avg i(vdda) from=4.1u to=5.1u
let i_comp_ua = icyc*1e6
echo "i_comp_ua = $&i_comp_ua"
end
* run 4: offset by a slow triangle of vd at vcm = 1.8 V
alterparam vcm=1.8
alterparam ramp=1
reset
* reset drops the save list: issue it again
save v(q) v(clk) v(inp) v(inn) i(vdda) i(vddd)
tran 2n 81u
let vd = v(inp) - v(inn)
meas tran tup when v(q)=0.54 rise=1 td=1u
meas tran tdn when v(q)=0.54 fall=1 td=41u
meas tran vup find vd at=tup
meas tran vdn find vd at=tdn
let offset_mv = (vup + vdn)/2*1e3
let hyst_mv = (vup - vdn)*1e3
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
