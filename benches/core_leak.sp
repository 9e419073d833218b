* core_leak: the integrator's per-pulse step against OUT's level (its leak), on notac_core with its
* real switches (az, cff, cfr), in the logic's ticks.
* Five copies of the core run side by side in one transient, each with its own references and bias,
* the channel's auto-zero load (notac_azl) and 30 fF of OUT wiring; the S/H is left out (it is on OUT
* only from tick 13 of period N-1, and no period here is a last one). Each copy is first driven to a
* level of OUT by K = 6 pulses of a signal capacitor (a 1.0 V square wave with 2 ns edges, EXP timing,
* through 100 ohm, into X; X has 4.2 pF to ground and its DC level from VREF1 through 1 Gohm), then
* runs M = 10 idle periods with the same switch sequence and no signal, in which OUT moves only by
* what the core itself does a pulse:
*   _m2 (0.85 pF, EXP phase) OUT ~ VREF2 - 0.5 V    _p1 (0.41 pF, EXN phase) OUT ~ VREF2 + 0.25 V
*   _m1 (0.41 pF, EXP phase) OUT ~ VREF2 - 0.25 V   _p2 (0.85 pF, EXN phase) OUT ~ VREF2 + 0.5 V
*   _z  (no signal capacitor) OUT ~ VREF2
* Pulse count and time since the conversion started are the same in every copy, so the difference
* between the copies' idle steps is OUT's level alone.
* Timing (rtl/notac_ctrl.sv), tick 125 ns, period 16 ticks = 2 us: conversion reset 0..4 us with az
* and cfr closed, cfr opens at tick 28 (3.5 us); period k (k = 0..15) starts at 4 us + 2 us*k: az opens
* at tick 0, cff closes at 1, EXP rises at 2 (periods 0..K-1 only), cff opens at 8, az closes at 9,
* EXP falls at 10. Controls: PULSE sources at AVDD level, 2 ns edges, through 200 ohm.
* Written: core_leak_wave.txt (OUT and VREF2 of each copy at 10 ns). The post script
* (benches/core_leak_post.py, notac.leak) reads OUT 5 ns before each cff opening, takes each copy's
* mean step over the idle periods after the first (the first still carries the last signal edge's
* move of X while P floated) and its mean level, and fits step = a - leak*(OUT - VREF2) over the five:
*   leak         the share of OUT - VREF2 lost a pulse (positive: toward VREF2)
*   step0_uv     the step at OUT = VREF2 (what az and cff inject)
*   leak_hi      the same fit over the copies at and above VREF2 (P between 1.0 and 1.5 V)
*   leak_lo      the same fit over the copies at and below VREF2 (P between 0.5 and 1.0 V)
*   level_C_mv, step_C_uv  each copy's mean level (OUT - VREF2) and mean idle step
.param t0=4u tper=2u tick=125n npre=6 nper=16
vdd vdd 0 {vdd}
* ---- controls ----
vaz caz_s 0 PULSE({vdd} 0 {t0} 2n 2n {9*tick-2n} {tper} {nper})
raz caz_s c_az 200
vcff ccff_s 0 PULSE(0 {vdd} {t0+tick} 2n 2n {7*tick-2n} {tper} {nper})
rcff ccff_s c_cff 200
vcfr ccfr_s 0 PWL(0 {vdd} 3.5u {vdd} 3.502u 0)
rcfr ccfr_s c_cfr 200
* the signal: EXP phase (low, rises at tick 2) and EXN phase (high, falls at tick 2), K periods only
vexp exp_s 0 PULSE(0 1.0 {t0+2*tick} 2n 2n {8*tick-2n} {tper} {npre})
rexp exp_s exp 100
vexn exn_s 0 PULSE(1.0 0 {t0+2*tick} 2n 2n {8*tick-2n} {tper} {npre})
rexn exn_s exn 100

* ---- copy _m2 ----
vr2m2 vr2m2_s 0 1.0
rr2m2 vr2m2_s vref2_m2 100
cr2m2 vref2_m2 0 100n
vr1m2 vr1m2_s 0 0.5
rr1m2 vr1m2_s vref1_m2 100
cr1m2 vref1_m2 0 100n
iibm2 vdd ib_m2 5u
ribm2 vdd ib_m2 10meg
csig_m2 exp x_m2 0.85p
cx_m2 x_m2 0 4.2p
rx_m2 x_m2 vref1_m2 1g
xcore_m2 x_m2 s_m2 out_m2 vref2_m2 ib_m2 c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_m2 out_m2 vref2_m2 c_az vdd 0 notac_azl
* estimated wire load: OUT from the core to the S/H input (the channel's)
cest_out_m2 out_m2 0 30f

* ---- copy _m1 ----
vr2m1 vr2m1_s 0 1.0
rr2m1 vr2m1_s vref2_m1 100
cr2m1 vref2_m1 0 100n
vr1m1 vr1m1_s 0 0.5
rr1m1 vr1m1_s vref1_m1 100
cr1m1 vref1_m1 0 100n
iibm1 vdd ib_m1 5u
ribm1 vdd ib_m1 10meg
csig_m1 exp x_m1 0.41p
cx_m1 x_m1 0 4.2p
rx_m1 x_m1 vref1_m1 1g
xcore_m1 x_m1 s_m1 out_m1 vref2_m1 ib_m1 c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_m1 out_m1 vref2_m1 c_az vdd 0 notac_azl
* estimated wire load: OUT from the core to the S/H input (the channel's)
cest_out_m1 out_m1 0 30f

* ---- copy _z ----
vr2z vr2z_s 0 1.0
rr2z vr2z_s vref2_z 100
cr2z vref2_z 0 100n
vr1z vr1z_s 0 0.5
rr1z vr1z_s vref1_z 100
cr1z vref1_z 0 100n
iibz vdd ib_z 5u
ribz vdd ib_z 10meg
cx_z x_z 0 4.2p
rx_z x_z vref1_z 1g
xcore_z x_z s_z out_z vref2_z ib_z c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_z out_z vref2_z c_az vdd 0 notac_azl
* estimated wire load: OUT from the core to the S/H input (the channel's)
cest_out_z out_z 0 30f

* ---- copy _p1 ----
vr2p1 vr2p1_s 0 1.0
rr2p1 vr2p1_s vref2_p1 100
cr2p1 vref2_p1 0 100n
vr1p1 vr1p1_s 0 0.5
rr1p1 vr1p1_s vref1_p1 100
cr1p1 vref1_p1 0 100n
iibp1 vdd ib_p1 5u
ribp1 vdd ib_p1 10meg
csig_p1 exn x_p1 0.41p
cx_p1 x_p1 0 4.2p
rx_p1 x_p1 vref1_p1 1g
xcore_p1 x_p1 s_p1 out_p1 vref2_p1 ib_p1 c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_p1 out_p1 vref2_p1 c_az vdd 0 notac_azl
* estimated wire load: OUT from the core to the S/H input (the channel's)
cest_out_p1 out_p1 0 30f

* ---- copy _p2 ----
vr2p2 vr2p2_s 0 1.0
rr2p2 vr2p2_s vref2_p2 100
cr2p2 vref2_p2 0 100n
vr1p2 vr1p2_s 0 0.5
rr1p2 vr1p2_s vref1_p2 100
cr1p2 vref1_p2 0 100n
iibp2 vdd ib_p2 5u
ribp2 vdd ib_p2 10meg
csig_p2 exn x_p2 0.85p
cx_p2 x_p2 0 4.2p
rx_p2 x_p2 vref1_p2 1g
xcore_p2 x_p2 s_p2 out_p2 vref2_p2 ib_p2 c_az c_cff c_cfr vdd 0 notac_core
* the channel's auto-zero load on OUT (spice/notac_azl.sp)
xazl_p2 out_p2 vref2_p2 c_az vdd 0 notac_azl
* estimated wire load: OUT from the core to the S/H input (the channel's)
cest_out_p2 out_p2 0 30f

.save v(out_m2) v(vref2_m2) v(out_m1) v(vref2_m1) v(out_z) v(vref2_z) v(out_p1) v(vref2_p1) v(out_p2) v(vref2_p2)
.control
set wr_singlescale
set wr_vecnames
* the start as in benches/core_tran.sp: a fallback transient long enough for the references
optran 1 1 1 100n 150u 0
tran 10n 36u 0 5n
linearize v(out_m2) v(vref2_m2) v(out_m1) v(vref2_m1) v(out_z) v(vref2_z) v(out_p1) v(vref2_p1) v(out_p2) v(vref2_p2)
wrdata core_leak_wave.txt v(out_m2) v(vref2_m2) v(out_m1) v(vref2_m1) v(out_z) v(vref2_z) v(out_p1) v(vref2_p1) v(out_p2) v(vref2_p2)
.endc
.end
