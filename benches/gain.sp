* gain: slope between +-half scale at N = 24 and at N = 48, on transistors with the logic
*
* Four conversions: dC = -50, +50 fF at N = 24, then -50, +50 fF at N = 48 (trim_force = 1,
* trim_in = 32, imb = 0). Each conversion starts from the logic's reset (rst_n low for 3 us; dC
* and nsel move inside that pulse, where the logic is in its conversion-reset state); nsel is
* registered at the conversion reset as in a frame. The post script (benches/gain_post.py) reads
* VOUT - VREFOUT 10 us after each drdy and prints ratio = slope(N = 48)/slope(N = 24).
* solver options as in the channel deck, with their reasons there
.option method=gear reltol=1e-3 chgtol=1e-12 klu
.param imb_ff=0 force=1 tcode=32
* the logic's reset is first released at t_rel, once the references have settled after power-up
* (100 ohm with 100 nF: 10 us, ramped with the supplies; within 1e-4 some 100 us later)
.param t_rel=120u
VRST a_rst 0 PWL(0 0 {t_rel} 0 {t_rel+0.002u} {dvdd} {t_rel+67u} {dvdd} {t_rel+67.002u} 0 {t_rel+70u} 0 {t_rel+70.002u} {dvdd}
+ {t_rel+137u} {dvdd} {t_rel+137.002u} 0 {t_rel+140u} 0 {t_rel+140.002u} {dvdd} {t_rel+257u} {dvdd} {t_rel+257.002u} 0 {t_rel+260u} 0
+ {t_rel+260.002u} {dvdd})
VDC dcff 0 PWL(0 -50 {t_rel+68u} -50 {t_rel+68.1u} 50 {t_rel+138u} 50 {t_rel+138.1u} -50 {t_rel+258u} -50 {t_rel+258.1u} 50)
* nsel: 0 (N = 24) for the first two conversions, 1 (N = 48) from the third
VNS2 a_ns2 0 0
VNS1 a_ns1 0 0
VNS0 a_ns0 0 PWL(0 0 {t_rel+138u} 0 {t_rel+138.002u} {dvdd})
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/rig.inc
.include $ROOT/spice/notac_channel.sp
.control
set wr_singlescale
set wr_vecnames
* no event-node history: the logic's 8 MHz clock would fill memory over a long run
esave none
save v(vout) v(vrefout) v(drdy) v(xch.out)
tran 1u 500u
linearize v(vout) v(vrefout) v(drdy) v(xch.out)
wrdata gain_wave.txt v(vout) v(vrefout) v(drdy) v(xch.out)
.endc
.end
