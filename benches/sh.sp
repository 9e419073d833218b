* sh: notac_sh bench. One conversion (period N-1 tracking, period N sampling, hold) preceded by a
* conversion at another level, so the held value also shows frame-to-frame memory (F2).
* Timing: the logic's (rtl/notac_ctrl.sv), 125 ns ticks, 16 ticks a 2 us period (design review R3).
* Period N-1 of the first conversion starts at 0, its period N at 2 us; the second conversion is
* 4 us later (period N-1 at 4 us, period N at 6 us, its rising edge at tick 2 = 6.25 us).
*   period N-1: shb closes at tick 11, shh opens at tick 12, shs closes at tick 13 (Cs is emptied
*               onto VREF2 before T leaves it, so tracking starts without a kick on OUT);
*   period N:   shb opens at tick 8, shs at tick 9, shh closes at tick 10 (hold).
* OUT is a source through 1 kohm standing for the OTA output, loaded with 6.08 pF: the core's Cl
* (6 pF) and the estimated wire loads of OUT in the core (50 fF) and the channel (30 fF). It
* follows the logic's integrate halves: tick 1 (cff closes) to (k-1)/24 of the step, tick 2 (EXP
* rises) to k/24, back to VREF2 when az closes (tick 9, tick 12 in the stretched period N).
* Controls are AVDD-level PWL through 500 ohm with 2 ns edges. shb is also closed for the first
* 0.1 us to give B a defined start (the logic's power-up state has B floating).
* Prints: gain (d(VOUT - VREFOUT)/d(OUT) over OUT = VREF2 -+ 0.55 V), pedestal_mv (OUT = VREF2),
* nonlin_mv (mid-point off the line), k and gsf (their parts), settle_ns (shh closing to within
* 0.5 mV of the held value), trk_err_mv (T minus OUT when shb opens), cs_vsd_min_v (follower
* current source headroom at B = 1.55 V), kick_mv (largest excursion of the S/H input t_in from
* VREF2 from shb closing at tick 11 to tick 1 of period N, worst of the three runs, each after a
* different previous sample), i_sh_ua (AVDD current of the block with its 5 uA bias), b_ped_mv
* (B minus B' in hold at OUT = VREF2).
.param lv=1.0 pre=1.55
* supplies and references
vdd vdd 0 {vdd}
vsh vdd vdd_sh 0
vr2 vr2s 0 1.0
rr2 vr2s vref2 100
cr2 vref2 0 100n
* ib_sh: 5 uA from AVDD into ib, 10 Mohm in parallel
iib vdd ib 5u
rib vdd ib 10meg
* OUT: stands for the OTA output. Period N-1 (0 and 4 us): 22/24 of the step at tick 1, 23/24 at
* tick 2, VREF2 at tick 9; period N (2 and 6 us): 23/24 at tick 1, the full step at tick 2, VREF2
* at tick 12. pre is the first conversion's level, lv the second's.
vsrc src 0 PWL(0 1.0 0.125u 1.0 0.127u {1+22/24*(pre-1)} 0.25u {1+22/24*(pre-1)} 0.252u {1+23/24*(pre-1)}
+ 1.125u {1+23/24*(pre-1)} 1.127u 1.0 2.125u 1.0 2.127u {1+23/24*(pre-1)} 2.25u {1+23/24*(pre-1)}
+ 2.252u {pre} 3.5u {pre} 3.502u 1.0
+ 4.125u 1.0 4.127u {1+22/24*(lv-1)} 4.25u {1+22/24*(lv-1)} 4.252u {1+23/24*(lv-1)}
+ 5.125u {1+23/24*(lv-1)} 5.127u 1.0 6.125u 1.0 6.127u {1+23/24*(lv-1)} 6.25u {1+23/24*(lv-1)}
+ 6.252u {lv} 7.5u {lv} 7.502u 1.0)
rsrc src t_in 1k
csrc t_in 0 6.08p
* controls (ticks of rtl/notac_ctrl.sv): shb closed for the first 0.1 us (defines B), then
* shb closes at tick 11 of period N-1 (1.375 / 5.375 us) and opens at tick 8 of period N (3.0 / 7.0 us);
* shh opens at tick 12 of period N-1 (1.5 / 5.5 us) and closes at tick 10 of period N (3.25 / 7.25 us);
* shs closes at tick 13 of period N-1 (1.625 / 5.625 us) and opens at tick 9 of period N (3.125 / 7.125 us)
vshb cb 0 PWL(0 {vdd} 0.1u {vdd} 0.102u 0 1.375u 0 1.377u {vdd} 3.0u {vdd} 3.002u 0
+ 5.375u 0 5.377u {vdd} 7.0u {vdd} 7.002u 0)
vshs cs 0 PWL(0 0 1.625u 0 1.627u {vdd} 3.125u {vdd} 3.127u 0 5.625u 0 5.627u {vdd} 7.125u {vdd} 7.127u 0)
vshh ch 0 PWL(0 {vdd} 1.5u {vdd} 1.502u 0 3.25u 0 3.252u {vdd} 5.5u {vdd} 5.502u 0 7.25u 0 7.252u {vdd})
rcb cb c_shb 500
rcs cs c_shs 500
rch ch c_shh 500
xdut t_in vref2 c_shs c_shb c_shh vout vrefout ib vdd_sh 0 notac_sh
* loads: 5 pF on each output (comparator input and wiring)
cl1 vout 0 5p
cl2 vrefout 0 5p
.control
save v(vout) v(vrefout) v(t_in) v(xdut.t) v(xdut.b) v(xdut.br) v(xdut.fo) v(vdd) v(ib) i(vsh)
* run 1: OUT = VREF2 + 0.55 V after a conversion at -0.55 V
alterparam lv=1.55
alterparam pre=0.45
reset
* reset drops the save list: issue it again
save v(vout) v(vrefout) v(t_in) v(xdut.t) v(xdut.b) v(xdut.br) v(xdut.fo) v(vdd) v(ib) i(vsh)
tran 1n 9.5u
let dd = v(vout)-v(vrefout)
let tk = v(xdut.t)-v(t_in)
meas tran dfin find dd at=9.25u
meas tran bb find v(xdut.b) at=9.25u
let tin = v(t_in) - 1.0
meas tran kmax max tin from=5.3u to=6.12u
meas tran kmin min tin from=5.3u to=6.12u
let kk = max(abs(kmax), abs(kmin))
set kick1 = "$&kk"
meas tran trk find tk at=6.99u
let err = abs(dd - dfin)
let late = (time gt 7.25u) * (err gt 0.5m) * time
let st1 = (vecmax(late) - 7.25u)*1e9
set dhi = "$&dfin"
set bhi = "$&bb"
set st1 = "$&st1"
set trk1 = "$&trk"
* run 2: OUT = VREF2 - 0.55 V after a conversion at +0.55 V
alterparam lv=0.45
alterparam pre=1.55
reset
* reset drops the save list: issue it again
save v(vout) v(vrefout) v(t_in) v(xdut.t) v(xdut.b) v(xdut.br) v(xdut.fo) v(vdd) v(ib) i(vsh)
tran 1n 9.5u
let dd = v(vout)-v(vrefout)
let tk = v(xdut.t)-v(t_in)
meas tran dfin find dd at=9.25u
meas tran bb find v(xdut.b) at=9.25u
let tin = v(t_in) - 1.0
meas tran kmax max tin from=5.3u to=6.12u
meas tran kmin min tin from=5.3u to=6.12u
let kk = max(abs(kmax), abs(kmin))
set kick2 = "$&kk"
meas tran vfo find v(xdut.fo) at=9.25u
meas tran vdd1 find v(vdd) at=9.25u
meas tran trk find tk at=6.99u
let err = abs(dd - dfin)
let late = (time gt 7.25u) * (err gt 0.5m) * time
let st2 = (vecmax(late) - 7.25u)*1e9
set dlo = "$&dfin"
set blo = "$&bb"
set st2 = "$&st2"
set trk2 = "$&trk"
set vsd = "$&vdd1 - $&vfo"
* run 3: OUT = VREF2 (pedestal), after a conversion at +0.55 V
alterparam lv=1.0
alterparam pre=1.55
reset
* reset drops the save list: issue it again
save v(vout) v(vrefout) v(t_in) v(xdut.t) v(xdut.b) v(xdut.br) v(xdut.fo) v(vdd) v(ib) i(vsh)
tran 1n 9.5u
let dd = v(vout)-v(vrefout)
let tk = v(xdut.t)-v(t_in)
meas tran dfin find dd at=9.25u
meas tran bb find v(xdut.b) at=9.25u
let tin = v(t_in) - 1.0
meas tran kmax max tin from=5.3u to=6.12u
meas tran kmin min tin from=5.3u to=6.12u
let kk = max(abs(kmax), abs(kmin))
set kick3 = "$&kk"
meas tran brr find v(xdut.br) at=9.25u
meas tran ivdd avg i(vsh) from=8.5u to=9.25u
meas tran vib find v(ib) at=9.25u
meas tran vdd3 find v(vdd) at=9.25u
set dmid = "$&dfin"
let gain = ($dhi - $dlo)/1.1
let pedestal_mv = $dmid*1e3
let nonlin_mv = ($dmid - ($dhi + $dlo)/2)*1e3
let k = ($blo - $bhi)/1.1
let gsf = gain/(-k)
let settle_ns = max($st1, $st2)
let trk_err_mv = max(abs($trk1), abs($trk2))*1e3
let cs_vsd_min_v = $vsd
let kick_mv = max(max($kick1, $kick2), $kick3)*1e3
let i_sh_ua = (ivdd + 5u + (vdd3 - vib)/10meg)*1e6
let b_ped_mv = (bb - brr)*1e3
echo "gain = $&gain"
echo "pedestal_mv = $&pedestal_mv"
echo "nonlin_mv = $&nonlin_mv"
echo "k = $&k"
echo "gsf = $&gsf"
echo "settle_ns = $&settle_ns"
echo "trk_err_mv = $&trk_err_mv"
echo "cs_vsd_min_v = $&cs_vsd_min_v"
echo "kick_mv = $&kick_mv"
echo "i_sh_ua = $&i_sh_ua"
echo "b_ped_mv = $&b_ped_mv"
.endc
.end
