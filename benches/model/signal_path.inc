* signal_path: one copy of the channel's signal path (bench sensor, exciter, trim, core, auto-zero
* load, X and OUT wire loads), each with its own references and bias, for the model bench's decks
* (benches/model/model_bench.py: the core step, a transient, and the X capacitance, an ac run).
* Wired as in spice/notac_channel.sp: the bench sensor (benches/sensor.inc) driven by notac_exc,
* notac_trim on X, notac_core, notac_azl on OUT, and the channel's estimated wire loads on X (60 fF)
* and OUT (30 fF). The S/H is left out: it is off OUT in periods 1 to N-1. The deck drives the
* controls (AVDD levels) and the trim bits (DVDD levels). References and bias as in architecture
* section 4: VEXC 1.0 V, VREF1 0.5 V, VREF2 1.0 V through 100 ohm with 100 nF (1 ohm series);
* ib_ota 5 uA with 10 Mohm.
.include $ROOT/benches/sensor.inc
.subckt notac_signal_path x out dcff vdd dvdd c_exc c_xrst c_az c_cff c_cfr
+ t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b c_half c_half_b
vexc vexc_s 0 1.0
rexc vexc_s vexc 100
cexc vexc_c 0 100n
rexce vexc vexc_c 1
vr1 vr1_s 0 0.5
rr1 vr1_s vref1 100
cr1 vr1_c 0 100n
rr1e vref1 vr1_c 1
vr2 vr2_s 0 1.0
rr2 vr2_s vref2 100
cr2 vr2_c 0 100n
rr2e vref2 vr2_c 1
iibo vdd ibo 5u
ribo vdd ibo 10meg
xsens exp exn x dcff notac_sensor imb=0
xexc exp exn x vexc vref1 c_exc c_xrst vdd 0 notac_exc
xtrim x exp exn t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b c_half c_half_b dvdd vdd 0 notac_trim
xcore x s out vref2 ibo c_az c_cff c_cfr vdd 0 notac_core
xazl out vref2 c_az vdd 0 notac_azl
cest_x x 0 60f
cest_out out 0 30f
.ends notac_signal_path
