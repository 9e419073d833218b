* linearity: held output over +-full scale at N = 24, trim forced, on transistors with the logic
*
* Nine conversions at dC = -100, +100, -75, +75, -50, +50, -25, +25, 0 fF (-2.5 .. +2.5 g, 40 fF/g),
* in that alternating order, so each conversion follows one of the opposite sign (design-review F2:
* frame-to-frame memory through Cs shows as nonlinearity). trim_force = 1, trim_in = 32, imb = 0.
* Each conversion starts from the logic's reset: rst_n is pulsed low for 3 us every 70 us (the
* first release at t_rel = 120 us, once the references have settled), dC moves 1 us into that low pulse, where the
* logic holds the conversion-reset state (X on VREF1, EXP low, S/H in hold). The conversion itself
* is the normal one (reset, 24 periods, sample); only the frame's idle tail is cut short.
* The post script (benches/linearity_post.py, notac.linearity) fits the nine held values
* (VOUT - VREFOUT 10 us after each drdy) and prints inl_pct and the slope.
* solver options as in the channel deck, with their reasons there
.option method=gear reltol=1e-3 chgtol=1e-12 klu
.param imb_ff=0 force=1 tcode=32
* the logic's reset is first released at t_rel, once the references have settled after power-up
* (100 ohm with 100 nF: 10 us, ramped with the supplies; within 1e-4 some 100 us later)
.param t_rel=120u
VRST a_rst 0 PWL(0 0 {t_rel} 0 {t_rel+0.002u} {dvdd} {t_rel+67u} {dvdd} {t_rel+67.002u} 0 {t_rel+70u} 0 {t_rel+70.002u} {dvdd}
+ {t_rel+137u} {dvdd} {t_rel+137.002u} 0 {t_rel+140u} 0 {t_rel+140.002u} {dvdd} {t_rel+207u} {dvdd} {t_rel+207.002u} 0 {t_rel+210u} 0
+ {t_rel+210.002u} {dvdd} {t_rel+277u} {dvdd} {t_rel+277.002u} 0 {t_rel+280u} 0 {t_rel+280.002u} {dvdd} {t_rel+347u} {dvdd} {t_rel+347.002u} 0
+ {t_rel+350u} 0 {t_rel+350.002u} {dvdd} {t_rel+417u} {dvdd} {t_rel+417.002u} 0 {t_rel+420u} 0 {t_rel+420.002u} {dvdd} {t_rel+487u} {dvdd}
+ {t_rel+487.002u} 0 {t_rel+490u} 0 {t_rel+490.002u} {dvdd} {t_rel+557u} {dvdd} {t_rel+557.002u} 0 {t_rel+560u} 0 {t_rel+560.002u} {dvdd})
VDC dcff 0 PWL(0 -100 {t_rel+68u} -100 {t_rel+68.1u} 100 {t_rel+138u} 100 {t_rel+138.1u} -75 {t_rel+208u} -75 {t_rel+208.1u} 75
+ {t_rel+278u} 75 {t_rel+278.1u} -50 {t_rel+348u} -50 {t_rel+348.1u} 50 {t_rel+418u} 50 {t_rel+418.1u} -25 {t_rel+488u} -25
+ {t_rel+488.1u} 25 {t_rel+558u} 25 {t_rel+558.1u} 0)
* nsel = 0: N = 24
VNS2 a_ns2 0 0
VNS1 a_ns1 0 0
VNS0 a_ns0 0 0
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/rig.inc
.include $ROOT/spice/notac_channel.sp
.control
set wr_singlescale
set wr_vecnames
* no event-node history: the logic's 8 MHz clock would fill memory over a long run
esave none
save v(vout) v(vrefout) v(drdy) v(xch.out)
tran 1u 750u
linearize v(vout) v(vrefout) v(drdy) v(xch.out)
wrdata lin_wave.txt v(vout) v(vrefout) v(drdy) v(xch.out)
.endc
.end
