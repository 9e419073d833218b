* sh_droop: notac_sh held output over 900 us of hold (design review F7; it matters at fast_hot).
* One conversion in the logic's tick order (rtl/notac_ctrl.sv, 125 ns ticks, 16-tick period; design
* review R3), as in benches/sh.sp: period N-1 from 0, period N from 2 us;
*   period N-1: shb closes at tick 11 (1.375 us), shh opens at tick 12 (1.5 us), shs closes at
*               tick 13 (1.625 us);
*   period N:   shb opens at tick 8 (3.0 us), shs at tick 9 (3.125 us), shh closes at tick 10
*               (3.25 us);
* then hold with T on VREF2 until 905 us. OUT is a source through 1 kohm with the core's Cl and
* OUT wiring (6.08 pF), following the integrate halves as in benches/sh.sp. Runs at
* OUT = VREF2 -+ 0.55 V (B = 1.55 V and 0.45 V against B' = 1.0 V, so leakage differs most between
* the two paths).
* Prints droop_mv once for each level: change of VOUT - VREFOUT from 5 us to 905 us.
.param lv=1.55
vdd vdd 0 {vdd}
vr2 vr2s 0 1.0
rr2 vr2s vref2 100
cr2 vref2 0 100n
* ib_sh: 5 uA from AVDD into ib, 10 Mohm in parallel
iib vdd ib 5u
rib vdd ib 10meg
* OUT: the OTA output. Period N-1: 22/24 of the step at tick 1, 23/24 at tick 2, VREF2 at tick 9
* (az closes); period N: 23/24 at tick 1, the full step at tick 2, VREF2 at tick 12
vsrc src 0 PWL(0 1.0 0.125u 1.0 0.127u {1+22/24*(lv-1)} 0.25u {1+22/24*(lv-1)} 0.252u {1+23/24*(lv-1)}
+ 1.125u {1+23/24*(lv-1)} 1.127u 1.0 2.125u 1.0 2.127u {1+23/24*(lv-1)} 2.25u {1+23/24*(lv-1)}
+ 2.252u {lv} 3.5u {lv} 3.502u 1.0)
rsrc src t_in 1k
csrc t_in 0 6.08p
* controls through 500 ohm, 2 ns edges, in the logic's ticks (above); shb also closed for the
* first 0.1 us (defines B)
vshb cb 0 PWL(0 {vdd} 0.1u {vdd} 0.102u 0 1.375u 0 1.377u {vdd} 3.0u {vdd} 3.002u 0)
vshs cs 0 PWL(0 0 1.625u 0 1.627u {vdd} 3.125u {vdd} 3.127u 0)
vshh ch 0 PWL(0 {vdd} 1.5u {vdd} 1.502u 0 3.25u 0 3.252u {vdd})
rcb cb c_shb 500
rcs cs c_shs 500
rch ch c_shh 500
xdut t_in vref2 c_shs c_shb c_shh vout vrefout ib vdd 0 notac_sh
* loads: 5 pF on each output
cl1 vout 0 5p
cl2 vrefout 0 5p
.control
save v(vout) v(vrefout)
foreach lvl 1.55 0.45
alterparam lv=$lvl
reset
* reset drops the save list: issue it again
save v(vout) v(vrefout)
tran 2n 905u 0 1u
let dd = v(vout)-v(vrefout)
meas tran d0 find dd at=5u
meas tran d1 find dd at=905u
let droop_mv = (d1 - d0)*1e3
echo "droop_mv = $&droop_mv"
end
.endc
.end
