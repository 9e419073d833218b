* rig.inc: the bench around notac_channel, shared by the channel, linearity and gain decks.
* The deck sets .param imb_ff, force (trim_force 0/1) and tcode (trim_in), and drives the
* sensor's dC in fF on node dcff, the logic's rst_n on a_rst and nsel on a_ns2..a_ns0 (DVDD levels). Conditions from architecture section 4:
*  - AVDD {vdd}, DVDD {dvdd}, ramped up from 0 in the first microsecond; VEXC 1.0 V, VREF1 0.5 V, VREF2 1.0 V, each through 100 ohm with 100 nF (1 ohm ESR);
*  - ib_ota and ib_sh 5 uA each from AVDD, 10 Mohm in parallel;
*  - VOUT and VREFOUT loaded with 5 pF each;
*  - the logic (rtl/notac_ctrl.sv, built by `make cosim`) runs in d_cosim through Verilator; its
*    outputs reach the channel as true and complement on DVDD, each behind 2 kohm (an output cell);
*    the comparator's 1.2 V decision returns to it through an input bridge.
*  - The 8 MHz clock reaches only the logic, as an XSPICE digital clock: no analog block sees it.

* supplies ramp up in 10 us (a power-up: the operating point at t = 0 is then the trivial one,
* where a DC solution of the whole channel with its latches does not converge). The references
* and bias currents ramp with them, as the outputs of a real reference block do: held at their
* value while AVDD is still 0, they forward-biased the switches' PMOS wells and put VEXC into AVDD
* at t = 0 (design review R6).
VAVDD avdd 0 PWL(0 0 10u {vdd})
VDVDD dvdd 0 PWL(0 0 10u {dvdd})
* power-up pacing (a solver measure, not a signal: the source drives only its own resistor). Its
* corners every 31.25 ns through the ramp and the first 10 us after it are breakpoints, so the
* steps stay short while every bias node comes up and the shifters' latches resolve (about 1,730
* timepoints in 12 us). The corners fall on the grid of the logic's clock edges (62.5 ns + k x
* 125 ns), so no step is cut short after the logic has taken an edge: with corners every 25 ns
* each run logged one "XSPICE time is behind vtime" at the first edge. With steps growing to 0.8
* us there, the linearity deck at tt stopped on 'timestep too small' at 9.2 us of the ramp; with
* corners every 50 ns the channel deck under KLU stopped at 6.27 us at ss, -40 C, AVDD 3.6 V, imb
* -50 fF, as a trim shifter's latch resolved (doc/design-notes.md). A pulse with no flat top
* (pw = 0) set no breakpoints in ngspice 45: keep pw > 0.
VPACE pace 0 PULSE(0 1 0 31.25n 31.25n 31.25n 125n 160)
RPACE pace 0 1meg
* clock-edge timepoints (a solver measure, not a signal: the source drives only its own
* resistor). Its one corner a period falls on every rising edge of the logic's clock (the d_osc
* below rises at 62.5 ns + k x 125 ns), so an analog step ends on each edge where the logic's
* outputs may change. d_cosim cannot step back: without this, an analog step that crossed such an
* edge and was then cut short left the logic ahead of the analog side ("XSPICE time is behind
* vtime", about once a period), and each stop checked came right after such an event. With it there are no such events; the stops that remained are cured by the edge windows below.
* Cost: about 4 timepoints a tick where the channel is quiet; the channel deck stops them where
* a frame idles.
* The first corner is the first rising edge at least 2 us before the logic's reset is released
* (t_rel, which every deck sets): while rst_n is low every output of the logic is static, and a
* timepoint on every edge of the power-up's 120 us cost about 4,000 timepoints a transient.
VBP bpclk 0 PWL(0 0 125n 1) r=0 td={62.5n + 125n*floor((t_rel - 2u - 62.5n)/125n)}
RBP bpclk 0 1meg
* references through 100 ohm with 100 nF (the bench's decoupled reference sources); each 100 nF
* has a 1 ohm series resistance as a real decoupling capacitor does. (It was added against the
* runs' 'timestep too small' at excitation edges and did not cure it; that failure is open:
* doc/design-notes.md.)
VEXCS vexc_s 0 PWL(0 0 10u 1.0)
REXC vexc_s vexc 100
CEXC vexc_c 0 100n
REXCE vexc vexc_c 1
VREF1S vref1_s 0 PWL(0 0 10u 0.5)
RREF1 vref1_s vref1 100
CREF1 vref1_c 0 100n
RREF1E vref1 vref1_c 1
VREF2S vref2_s 0 PWL(0 0 10u 1.0)
RREF2 vref2_s vref2 100
CREF2 vref2_c 0 100n
RREF2E vref2 vref2_c 1
* bias currents into the channel, from AVDD
IBOTA avdd ib_ota PWL(0 0 10u 5u)
RBOTA avdd ib_ota 10meg
IBSH avdd ib_sh PWL(0 0 10u 5u)
RBSH avdd ib_sh 10meg

* ---- sensor ----
XSENS exp exn x dcff notac_sensor imb={imb_ff}

* ---- the channel ----
XCH avdd dvdd 0 vexc vref1 vref2 ib_ota ib_sh exp exn x vout vrefout
+ l_exc lb_exc l_xrst lb_xrst l_az lb_az l_cff lb_cff l_cfr lb_cfr
+ l_shs lb_shs l_shb lb_shb l_shh lb_shh l_cmp lb_cmp l_half lb_half
+ l_t0 l_t1 l_t2 l_t3 l_t4 l_t5 lb_t0 lb_t1 lb_t2 lb_t3 lb_t4 lb_t5 comp
+ notac_channel
CLVOUT vout 0 5p
CLVREF vrefout 0 5p

* ---- logic: notac_ctrl in d_cosim ----
.model notac_logic d_cosim simulation="$ROOT/build/rtl/notac_ctrl_cosim.so"
ACLK 0 d_clk clk8m
.model clk8m d_osc cntl_array=[-1 1] freq_array=[8e6 8e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-10 fall_delay=1e-10
* logic inputs: rst_n (a_rst) and nsel (a_ns2..a_ns0) come from the deck; trim_force and trim_in
* from .params force and tcode; cal_req low
VCAL a_cal 0 0
VTF a_tf 0 {dvdd*force}
VTI5 a_ti5 0 {dvdd*floor(tcode/32)}
VTI4 a_ti4 0 {dvdd*(floor(tcode/16)-2*floor(tcode/32))}
VTI3 a_ti3 0 {dvdd*(floor(tcode/8)-2*floor(tcode/16))}
VTI2 a_ti2 0 {dvdd*(floor(tcode/4)-2*floor(tcode/8))}
VTI1 a_ti1 0 {dvdd*(floor(tcode/2)-2*floor(tcode/4))}
VTI0 a_ti0 0 {dvdd*(tcode-2*floor(tcode/2))}
AIN [a_rst a_ns2 a_ns1 a_ns0 a_cal a_tf a_ti5 a_ti4 a_ti3 a_ti2 a_ti1 a_ti0 comp]
+ [d_rst d_ns2 d_ns1 d_ns0 d_cal d_tf d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_comp] inbridge
.model inbridge adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1e-10 fall_delay=1e-10
ALOGIC [d_clk d_rst d_ns2 d_ns1 d_ns0 d_cal d_tf d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_comp]
+ [d_exc d_xrst d_az d_cff d_cfr d_shs d_shb d_shh d_cmp d_half d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_drdy d_busy]
+ notac_logic
AOUT [d_exc d_xrst d_az d_cff d_cfr d_shs d_shb d_shh d_cmp d_half d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_drdy d_busy]
+ [ob_exc ob_xrst ob_az ob_cff ob_cfr ob_shs ob_shb ob_shh ob_cmp ob_half ob_t5 ob_t4 ob_t3 ob_t2 ob_t1 ob_t0 drdy busy]
+ outbridge
.model outbridge dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=0.3n t_fall=0.3n

* edge-window timepoints (a solver measure, not a signal: the sources drive only their own
* resistors). Each control the logic changes is copied with delays of 0.5, 1.5, 3 and 6 ns into
* bridges that ramp in 0.5, 0.5, 1.5 and 1.5 ns, so every control edge puts breakpoints at +0.5,
* +1, +1.5, +2, +3, +4.5, +6 and +7.5 ns, where the kit cells, the shifters, the exciter's delay
* chains and the trim's shifters switch; a step ends on each, and the next starts short. Without
* them the step had grown to 1 to 2 ns where those stages switch, Newton failed or diverged on
* it, and the kit's OSDI models (no limiting; ngspice hands them the last iterate, also on a
* retry) ran off to NaN: 'timestep too small' (doc/design-notes.md). No breakpoint is added while
* no control moves, so an idle frame costs nothing more.
.model ewbridge_f dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n
.model ewbridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1.5n t_fall=1.5n
.model ewd0p5 d_buffer rise_delay=0.5n fall_delay=0.5n
AEW0p5exc d_exc d_ew0p5exc ewd0p5
AEW0p5xrst d_xrst d_ew0p5xrst ewd0p5
AEW0p5az d_az d_ew0p5az ewd0p5
AEW0p5cff d_cff d_ew0p5cff ewd0p5
AEW0p5cfr d_cfr d_ew0p5cfr ewd0p5
AEW0p5shs d_shs d_ew0p5shs ewd0p5
AEW0p5shb d_shb d_ew0p5shb ewd0p5
AEW0p5shh d_shh d_ew0p5shh ewd0p5
AEW0p5cmp d_cmp d_ew0p5cmp ewd0p5
AEW0p5half d_half d_ew0p5half ewd0p5
AEW0p5t5 d_t5 d_ew0p5t5 ewd0p5
AEW0p5t4 d_t4 d_ew0p5t4 ewd0p5
AEW0p5t3 d_t3 d_ew0p5t3 ewd0p5
AEW0p5t2 d_t2 d_ew0p5t2 ewd0p5
AEW0p5t1 d_t1 d_ew0p5t1 ewd0p5
AEW0p5t0 d_t0 d_ew0p5t0 ewd0p5
AEWB0p5 [d_ew0p5exc d_ew0p5xrst d_ew0p5az d_ew0p5cff d_ew0p5cfr d_ew0p5shs d_ew0p5shb d_ew0p5shh
+ d_ew0p5cmp d_ew0p5half d_ew0p5t5 d_ew0p5t4 d_ew0p5t3 d_ew0p5t2 d_ew0p5t1 d_ew0p5t0]
+ [ew0p5exc ew0p5xrst ew0p5az ew0p5cff ew0p5cfr ew0p5shs ew0p5shb ew0p5shh
+ ew0p5cmp ew0p5half ew0p5t5 ew0p5t4 ew0p5t3 ew0p5t2 ew0p5t1 ew0p5t0] ewbridge_f
REW0p5exc ew0p5exc 0 1meg
REW0p5xrst ew0p5xrst 0 1meg
REW0p5az ew0p5az 0 1meg
REW0p5cff ew0p5cff 0 1meg
REW0p5cfr ew0p5cfr 0 1meg
REW0p5shs ew0p5shs 0 1meg
REW0p5shb ew0p5shb 0 1meg
REW0p5shh ew0p5shh 0 1meg
REW0p5cmp ew0p5cmp 0 1meg
REW0p5half ew0p5half 0 1meg
REW0p5t5 ew0p5t5 0 1meg
REW0p5t4 ew0p5t4 0 1meg
REW0p5t3 ew0p5t3 0 1meg
REW0p5t2 ew0p5t2 0 1meg
REW0p5t1 ew0p5t1 0 1meg
REW0p5t0 ew0p5t0 0 1meg
.model ewd1p5 d_buffer rise_delay=1.5n fall_delay=1.5n
AEW1p5exc d_exc d_ew1p5exc ewd1p5
AEW1p5xrst d_xrst d_ew1p5xrst ewd1p5
AEW1p5az d_az d_ew1p5az ewd1p5
AEW1p5cff d_cff d_ew1p5cff ewd1p5
AEW1p5cfr d_cfr d_ew1p5cfr ewd1p5
AEW1p5shs d_shs d_ew1p5shs ewd1p5
AEW1p5shb d_shb d_ew1p5shb ewd1p5
AEW1p5shh d_shh d_ew1p5shh ewd1p5
AEW1p5cmp d_cmp d_ew1p5cmp ewd1p5
AEW1p5half d_half d_ew1p5half ewd1p5
AEW1p5t5 d_t5 d_ew1p5t5 ewd1p5
AEW1p5t4 d_t4 d_ew1p5t4 ewd1p5
AEW1p5t3 d_t3 d_ew1p5t3 ewd1p5
AEW1p5t2 d_t2 d_ew1p5t2 ewd1p5
AEW1p5t1 d_t1 d_ew1p5t1 ewd1p5
AEW1p5t0 d_t0 d_ew1p5t0 ewd1p5
AEWB1p5 [d_ew1p5exc d_ew1p5xrst d_ew1p5az d_ew1p5cff d_ew1p5cfr d_ew1p5shs d_ew1p5shb d_ew1p5shh
+ d_ew1p5cmp d_ew1p5half d_ew1p5t5 d_ew1p5t4 d_ew1p5t3 d_ew1p5t2 d_ew1p5t1 d_ew1p5t0]
+ [ew1p5exc ew1p5xrst ew1p5az ew1p5cff ew1p5cfr ew1p5shs ew1p5shb ew1p5shh
+ ew1p5cmp ew1p5half ew1p5t5 ew1p5t4 ew1p5t3 ew1p5t2 ew1p5t1 ew1p5t0] ewbridge_f
REW1p5exc ew1p5exc 0 1meg
REW1p5xrst ew1p5xrst 0 1meg
REW1p5az ew1p5az 0 1meg
REW1p5cff ew1p5cff 0 1meg
REW1p5cfr ew1p5cfr 0 1meg
REW1p5shs ew1p5shs 0 1meg
REW1p5shb ew1p5shb 0 1meg
REW1p5shh ew1p5shh 0 1meg
REW1p5cmp ew1p5cmp 0 1meg
REW1p5half ew1p5half 0 1meg
REW1p5t5 ew1p5t5 0 1meg
REW1p5t4 ew1p5t4 0 1meg
REW1p5t3 ew1p5t3 0 1meg
REW1p5t2 ew1p5t2 0 1meg
REW1p5t1 ew1p5t1 0 1meg
REW1p5t0 ew1p5t0 0 1meg
.model ewd3 d_buffer rise_delay=3n fall_delay=3n
AEW3exc d_exc d_ew3exc ewd3
AEW3xrst d_xrst d_ew3xrst ewd3
AEW3az d_az d_ew3az ewd3
AEW3cff d_cff d_ew3cff ewd3
AEW3cfr d_cfr d_ew3cfr ewd3
AEW3shs d_shs d_ew3shs ewd3
AEW3shb d_shb d_ew3shb ewd3
AEW3shh d_shh d_ew3shh ewd3
AEW3cmp d_cmp d_ew3cmp ewd3
AEW3half d_half d_ew3half ewd3
AEW3t5 d_t5 d_ew3t5 ewd3
AEW3t4 d_t4 d_ew3t4 ewd3
AEW3t3 d_t3 d_ew3t3 ewd3
AEW3t2 d_t2 d_ew3t2 ewd3
AEW3t1 d_t1 d_ew3t1 ewd3
AEW3t0 d_t0 d_ew3t0 ewd3
AEWB3 [d_ew3exc d_ew3xrst d_ew3az d_ew3cff d_ew3cfr d_ew3shs d_ew3shb d_ew3shh
+ d_ew3cmp d_ew3half d_ew3t5 d_ew3t4 d_ew3t3 d_ew3t2 d_ew3t1 d_ew3t0]
+ [ew3exc ew3xrst ew3az ew3cff ew3cfr ew3shs ew3shb ew3shh
+ ew3cmp ew3half ew3t5 ew3t4 ew3t3 ew3t2 ew3t1 ew3t0] ewbridge
REW3exc ew3exc 0 1meg
REW3xrst ew3xrst 0 1meg
REW3az ew3az 0 1meg
REW3cff ew3cff 0 1meg
REW3cfr ew3cfr 0 1meg
REW3shs ew3shs 0 1meg
REW3shb ew3shb 0 1meg
REW3shh ew3shh 0 1meg
REW3cmp ew3cmp 0 1meg
REW3half ew3half 0 1meg
REW3t5 ew3t5 0 1meg
REW3t4 ew3t4 0 1meg
REW3t3 ew3t3 0 1meg
REW3t2 ew3t2 0 1meg
REW3t1 ew3t1 0 1meg
REW3t0 ew3t0 0 1meg
.model ewd6 d_buffer rise_delay=6n fall_delay=6n
AEW6exc d_exc d_ew6exc ewd6
AEW6xrst d_xrst d_ew6xrst ewd6
AEW6az d_az d_ew6az ewd6
AEW6cff d_cff d_ew6cff ewd6
AEW6cfr d_cfr d_ew6cfr ewd6
AEW6shs d_shs d_ew6shs ewd6
AEW6shb d_shb d_ew6shb ewd6
AEW6shh d_shh d_ew6shh ewd6
AEW6cmp d_cmp d_ew6cmp ewd6
AEW6half d_half d_ew6half ewd6
AEW6t5 d_t5 d_ew6t5 ewd6
AEW6t4 d_t4 d_ew6t4 ewd6
AEW6t3 d_t3 d_ew6t3 ewd6
AEW6t2 d_t2 d_ew6t2 ewd6
AEW6t1 d_t1 d_ew6t1 ewd6
AEW6t0 d_t0 d_ew6t0 ewd6
AEWB6 [d_ew6exc d_ew6xrst d_ew6az d_ew6cff d_ew6cfr d_ew6shs d_ew6shb d_ew6shh
+ d_ew6cmp d_ew6half d_ew6t5 d_ew6t4 d_ew6t3 d_ew6t2 d_ew6t1 d_ew6t0]
+ [ew6exc ew6xrst ew6az ew6cff ew6cfr ew6shs ew6shb ew6shh
+ ew6cmp ew6half ew6t5 ew6t4 ew6t3 ew6t2 ew6t1 ew6t0] ewbridge
REW6exc ew6exc 0 1meg
REW6xrst ew6xrst 0 1meg
REW6az ew6az 0 1meg
REW6cff ew6cff 0 1meg
REW6cfr ew6cfr 0 1meg
REW6shs ew6shs 0 1meg
REW6shb ew6shb 0 1meg
REW6shh ew6shh 0 1meg
REW6cmp ew6cmp 0 1meg
REW6half ew6half 0 1meg
REW6t5 ew6t5 0 1meg
REW6t4 ew6t4 0 1meg
REW6t3 ew6t3 0 1meg
REW6t2 ew6t2 0 1meg
REW6t1 ew6t1 0 1meg
REW6t0 ew6t0 0 1meg

* ---- the logic's output drivers: the true and the complement of each control on DVDD ----
* Each is a source at the logic's level scaled by DVDD (it follows the supply through the
* power-up, as an output cell does) behind 2 kohm, about the output resistance of the kit's
* sg13g2_buf_1 and sg13g2_inv_1 at 1.2 V; with the channel's 20 fF of wire load on each control
* input (notac_channel) and the bridge's 0.3 ns ramp the edges take about 0.4 ns. Until
* 2026-12-24 a kit cell pair drove each control (sg13g2_buf_1 true, sg13g2_inv_1 complement,
* behind 2 kohm with 20 fF): 96 PSP devices of the deck's 450, evaluated at every Newton iteration
* while they switch a few times a period at most. The gain deck with these sources held the same
* values within 0.11 mV at tt and 0.07 mV at fast_hot, with 15 to 20% less CPU (design notes,
* "The channel run's cost").
BLexc ls_exc 0 V = v(dvdd)*v(ob_exc)/{dvdd}
RLexc ls_exc l_exc 2k
BLBexc lbs_exc 0 V = v(dvdd)*(1 - v(ob_exc)/{dvdd})
RLBexc lbs_exc lb_exc 2k
BLxrst ls_xrst 0 V = v(dvdd)*v(ob_xrst)/{dvdd}
RLxrst ls_xrst l_xrst 2k
BLBxrst lbs_xrst 0 V = v(dvdd)*(1 - v(ob_xrst)/{dvdd})
RLBxrst lbs_xrst lb_xrst 2k
BLaz ls_az 0 V = v(dvdd)*v(ob_az)/{dvdd}
RLaz ls_az l_az 2k
BLBaz lbs_az 0 V = v(dvdd)*(1 - v(ob_az)/{dvdd})
RLBaz lbs_az lb_az 2k
BLcff ls_cff 0 V = v(dvdd)*v(ob_cff)/{dvdd}
RLcff ls_cff l_cff 2k
BLBcff lbs_cff 0 V = v(dvdd)*(1 - v(ob_cff)/{dvdd})
RLBcff lbs_cff lb_cff 2k
BLcfr ls_cfr 0 V = v(dvdd)*v(ob_cfr)/{dvdd}
RLcfr ls_cfr l_cfr 2k
BLBcfr lbs_cfr 0 V = v(dvdd)*(1 - v(ob_cfr)/{dvdd})
RLBcfr lbs_cfr lb_cfr 2k
BLshs ls_shs 0 V = v(dvdd)*v(ob_shs)/{dvdd}
RLshs ls_shs l_shs 2k
BLBshs lbs_shs 0 V = v(dvdd)*(1 - v(ob_shs)/{dvdd})
RLBshs lbs_shs lb_shs 2k
BLshb ls_shb 0 V = v(dvdd)*v(ob_shb)/{dvdd}
RLshb ls_shb l_shb 2k
BLBshb lbs_shb 0 V = v(dvdd)*(1 - v(ob_shb)/{dvdd})
RLBshb lbs_shb lb_shb 2k
BLshh ls_shh 0 V = v(dvdd)*v(ob_shh)/{dvdd}
RLshh ls_shh l_shh 2k
BLBshh lbs_shh 0 V = v(dvdd)*(1 - v(ob_shh)/{dvdd})
RLBshh lbs_shh lb_shh 2k
BLcmp ls_cmp 0 V = v(dvdd)*v(ob_cmp)/{dvdd}
RLcmp ls_cmp l_cmp 2k
BLBcmp lbs_cmp 0 V = v(dvdd)*(1 - v(ob_cmp)/{dvdd})
RLBcmp lbs_cmp lb_cmp 2k
BLhalf ls_half 0 V = v(dvdd)*v(ob_half)/{dvdd}
RLhalf ls_half l_half 2k
BLBhalf lbs_half 0 V = v(dvdd)*(1 - v(ob_half)/{dvdd})
RLBhalf lbs_half lb_half 2k
BLt5 ls_t5 0 V = v(dvdd)*v(ob_t5)/{dvdd}
RLt5 ls_t5 l_t5 2k
BLBt5 lbs_t5 0 V = v(dvdd)*(1 - v(ob_t5)/{dvdd})
RLBt5 lbs_t5 lb_t5 2k
BLt4 ls_t4 0 V = v(dvdd)*v(ob_t4)/{dvdd}
RLt4 ls_t4 l_t4 2k
BLBt4 lbs_t4 0 V = v(dvdd)*(1 - v(ob_t4)/{dvdd})
RLBt4 lbs_t4 lb_t4 2k
BLt3 ls_t3 0 V = v(dvdd)*v(ob_t3)/{dvdd}
RLt3 ls_t3 l_t3 2k
BLBt3 lbs_t3 0 V = v(dvdd)*(1 - v(ob_t3)/{dvdd})
RLBt3 lbs_t3 lb_t3 2k
BLt2 ls_t2 0 V = v(dvdd)*v(ob_t2)/{dvdd}
RLt2 ls_t2 l_t2 2k
BLBt2 lbs_t2 0 V = v(dvdd)*(1 - v(ob_t2)/{dvdd})
RLBt2 lbs_t2 lb_t2 2k
BLt1 ls_t1 0 V = v(dvdd)*v(ob_t1)/{dvdd}
RLt1 ls_t1 l_t1 2k
BLBt1 lbs_t1 0 V = v(dvdd)*(1 - v(ob_t1)/{dvdd})
RLBt1 lbs_t1 lb_t1 2k
BLt0 ls_t0 0 V = v(dvdd)*v(ob_t0)/{dvdd}
RLt0 ls_t0 l_t0 2k
BLBt0 lbs_t0 0 V = v(dvdd)*(1 - v(ob_t0)/{dvdd})
RLBt0 lbs_t0 lb_t0 2k

* comparator-edge timepoints (a solver measure, not a signal: the source drives only its own
* resistor). The StrongARM (notac_comp) regenerates after the edge of its own clock h_cmp, which
* comes from the logic's c_cmp through its shifter (1.6 ns later to 0.3 V at tt), where the edge
* windows' steps had grown to 0.2 to 0.3 ns. At ss, -40 C, AVDD 3.6 V a channel run took that
* regeneration (outp from 3.6 to 1.7 V) in one step of 0.29 ns and decided a +64.5 mV input the wrong way, where timepoints every 20 ps over the
* edge decided it right (design notes, "The channel-level stops"). A ring of two XSPICE events runs
* only in a window: from the logic's c_cmp rising edge to 5 ns after h_cmp (inside notac_channel)
* crosses 0.3 V, and at most 15 ns. It toggles every 40 ps into a bridge that ramps in 40 ps, so a
* breakpoint falls every 40 ps, and ngspice's steps after each (a tenth of the interval, then
* doubling) stay under 20 ps. Regeneration at the slowest crossing (ss, -40 C, AVDD 3.0 V, clock
* edge of 1.5 ns) ends 1.7 to 2.5 ns after the clock passes 0.3 V for inputs of 10 mV down to
* 0.1 mV (|outp - outn| at 90% of AVDD; a scratch run of the comparator alone with steps of 5 ps),
* and the buffers and the latch follow within 3 ns: 5 ns holds them. Cost: about 100 timepoints a
* ns in the window, some 600 a decision at tt (the logic clocks the comparator in search trials
* only); none while the comparator's clock is idle. The
* ring's first events are taken up once an analog step ends past them (1.2 ns after the logic's
* edge at tt, the edge windows' +1 ns breakpoint), before h_cmp rises.
ACEHC [xch.h_cmp] [d_ce_hcmp] cebridge_in
.model cebridge_in adc_bridge in_low=0.3 in_high=0.3 rise_delay=1p fall_delay=1p
ACEHD d_ce_hcmp d_ce_hcmp5 ced5
.model ced5 d_buffer rise_delay=5n fall_delay=1p
ACECD d_cmp d_ce_cmp15 ced15
.model ced15 d_buffer rise_delay=15n fall_delay=1p
ACEEN [d_cmp ~d_ce_cmp15 ~d_ce_hcmp5] d_ce_en ceand
.model ceand d_and rise_delay=1p fall_delay=1p
ACERING [d_ce_en d_ce_ring] d_ce_ring cenand
.model cenand d_nand rise_delay=40p fall_delay=40p
ACEB [d_ce_ring] [ce_ring] cebridge
.model cebridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p
RCE ce_ring 0 1meg
