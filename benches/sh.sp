* sh: notac_sh bench. One conversion (period N-1 tracking, period N sampling, hold) preceded by a
* conversion at another level, so the held value also shows frame-to-frame memory (F2).
* OUT is a source through 1 kohm with 4 pF (the OTA output and Cl). Controls are AVDD-level PWL
* through 500 ohm with 2 ns edges, times on the 125 ns tick: period N-1 starts at 4 us, period N
* at 6 us (its rising edge at tick 2 = 6.25 us); the first conversion is 4 us earlier.
* Prints: gain (d(VOUT - VREFOUT)/d(OUT) over OUT = VREF2 -+ 0.55 V), pedestal_mv (OUT = VREF2),
* nonlin_mv (mid-point off the line), k and gsf (their parts), settle_ns (shh closing to within
* 0.5 mV of the held value), trk_err_mv (T minus OUT when shb opens), cs_vsd_min_v (follower
* current source headroom at B = 1.55 V), i_sh_ua (AVDD current of the block with its 5 uA bias).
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
* OUT: stands for the OTA output (1 kohm, 4 pF). In period N it goes to 23/24 of the step when
* cff closes (tick 1) and to the full step at the rising edge (tick 2); back at VREF2 in auto-zero.
vsrc src 0 PWL(0 1.0 2.125u 1.0 2.127u {1+0.958*(pre-1)} 2.25u {1+0.958*(pre-1)} 2.252u {pre}
+ 3.5u {pre} 3.502u 1.0 6.125u 1.0 6.127u {1+0.958*(lv-1)} 6.25u {1+0.958*(lv-1)} 6.252u {lv}
+ 7.5u {lv} 7.502u 1.0)
rsrc src t_in 1k
csrc t_in 0 4p
* controls: shb closed at the start (defines B), then the sequence twice
vshb cb 0 PWL(0 {vdd} 0.1u {vdd} 0.102u 0 1.375u 0 1.377u {vdd} 3.0u {vdd} 3.002u 0
+ 5.375u 0 5.377u {vdd} 7.0u {vdd} 7.002u 0)
vshs cs 0 PWL(0 0 1.5u 0 1.502u {vdd} 3.125u {vdd} 3.127u 0 5.5u 0 5.502u {vdd} 7.125u {vdd} 7.127u 0)
vshh ch 0 PWL(0 {vdd} 1.25u {vdd} 1.252u 0 3.25u 0 3.252u {vdd} 5.25u {vdd} 5.252u 0 7.25u 0 7.252u {vdd})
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
meas tran vfo find v(xdut.fo) at=9.25u
meas tran vdd1 find v(vdd) at=9.25u
let tin = v(t_in) - 1.0
meas tran kmax max tin from=5.5u to=6.1u
meas tran kmin min tin from=5.5u to=6.1u
set kick = "$&kmax - $&kmin"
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
let kick_mv = ($kick)*1e3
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
