* gain_n: the gain against N on transistors with the logic (outside CI; tools/gain_n.py, make gain-n)
*
* Ten conversions: dC = -hs_ff, +hs_ff at N = 24, 48, 96, 192 and 384 in turn (trim_force = 1,
* trim_in = tcode, imb = 0). hs_ff = 3.125 fF (1/32 of full scale) keeps OUT inside its swing at
* N = 384 (+-0.25 V of signal; with the per-pulse step at rest, 0.27 to 0.30 mV on the drawn core in
* core_leak, less code 32's +Cu, OUT stays within VREF2 +- 0.3 V). Each conversion starts from the
* logic's reset (rst_n low for 3 us; dC and nsel move inside that pulse), as in benches/gain.sp, in
* slots of 2N + 24 us. The post script (benches/gain_n_post.py) reads VOUT - VREFOUT 10 us after each
* drdy, takes each N's slope between -hs_ff and +hs_ff and prints its ratio to N = 24's and the
* deviation from N/24 (ratio_nN, dev_nN_pct), and ratio (N = 48 over 24, as the gain bench).
* The bench sensor of benches/sensor.inc with its moving units 32 times smaller (0.78125 fF each,
* dC from -3.125 to +3.125 fF on node dcff in fF); everything else as the gain bench.
* solver options as in the channel deck, with their reasons there
.option method=gear reltol=1e-3 chgtol=1e-12 klu
.param imb_ff=0 force=1 tcode=32 hs_ff=3.125
* the logic's reset is first released at t_rel (benches/rig.inc paces the power-up by it)
.param t_rel=120u
* releases of rst_n (us): 120, 192, 264, 384, 504, 720, 936, 1344, 1752, 2544; stop at 3332 us
VRST a_rst 0 PWL(0 0 120u 0 120.002u {dvdd} 189u {dvdd} 189.002u 0 192u 0 192.002u {dvdd}
+ 261u {dvdd} 261.002u 0 264u 0 264.002u {dvdd} 381u {dvdd} 381.002u 0 384u 0 384.002u {dvdd}
+ 501u {dvdd} 501.002u 0 504u 0 504.002u {dvdd} 717u {dvdd} 717.002u 0 720u 0 720.002u {dvdd}
+ 933u {dvdd} 933.002u 0 936u 0 936.002u {dvdd} 1341u {dvdd} 1341.002u 0 1344u 0
+ 1344.002u {dvdd} 1749u {dvdd} 1749.002u 0 1752u 0 1752.002u {dvdd} 2541u {dvdd} 2541.002u 0
+ 2544u 0 2544.002u {dvdd})
VDC dcff 0 PWL(0 {-hs_ff} 190u {-hs_ff} 190.1u {hs_ff} 262u {hs_ff} 262.1u {-hs_ff}
+ 382u {-hs_ff} 382.1u {hs_ff} 502u {hs_ff} 502.1u {-hs_ff} 718u {-hs_ff} 718.1u {hs_ff}
+ 934u {hs_ff} 934.1u {-hs_ff} 1342u {-hs_ff} 1342.1u {hs_ff} 1750u {hs_ff} 1750.1u {-hs_ff}
+ 2542u {-hs_ff} 2542.1u {hs_ff})
* nsel: 0, 1, 2, 3, 4 (N = 24 ... 384), two conversions each
VNS2 a_ns2 0 PWL(0 0 1750u 0 1750.002u {dvdd})
VNS1 a_ns1 0 PWL(0 0 502u 0 502.002u {dvdd} 1750u {dvdd} 1750.002u 0)
VNS0 a_ns0 0 PWL(0 0 262u 0 262.002u {dvdd} 502u {dvdd} 502.002u 0 934u 0 934.002u {dvdd}
+ 1750u {dvdd} 1750.002u 0)
* the bench sensor with fine units: C+ = 1 pF - 3.125 fF + imb + n*0.78125 fF, C- = 1 pF - 3.125 fF +
* (8 - n)*0.78125 fF, n = (dC + 3.125)/0.78125
.subckt notac_sensor exp exn x dcff imb=0
CP exp x {1p - 3.125f + imb*1f}
CM exn x {1p - 3.125f}
CPX x 0 2p
XU1 exp exn x dcff sensor_unit thr=-2.73438
XU2 exp exn x dcff sensor_unit thr=-1.95312
XU3 exp exn x dcff sensor_unit thr=-1.17188
XU4 exp exn x dcff sensor_unit thr=-0.390625
XU5 exp exn x dcff sensor_unit thr=0.390625
XU6 exp exn x dcff sensor_unit thr=1.17188
XU7 exp exn x dcff sensor_unit thr=1.95312
XU8 exp exn x dcff sensor_unit thr=2.73438
.ends notac_sensor
.subckt sensor_unit exp exn x dcff thr=0
VTH th 0 {thr}
CU u x 0.78125f
SA u exp dcff th sensor_sw
SB u exn th dcff sensor_sw
.model sensor_sw sw vt=0 vh=0 ron=10 roff=1e13
.ends sensor_unit
.include $ROOT/benches/rig.inc
.include $ROOT/spice/notac_channel.sp
.control
set wr_singlescale
set wr_vecnames
* no event-node history: the logic's 8 MHz clock would fill memory over a long run
esave none
save v(vout) v(vrefout) v(drdy) v(xch.out)
tran 1u 3332u
linearize v(vout) v(vrefout) v(drdy) v(xch.out)
wrdata gain_n_wave.txt v(vout) v(vrefout) v(drdy) v(xch.out)
rusage
.endc
.end
