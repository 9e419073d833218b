* notac_azl: the auto-zero load. A capacitor CLZ switched onto OUT in the auto-zero half only
* (az closed), and held on VREF2 otherwise, so that it comes back at the auto-zeroed level and
* adds nothing to the integrate half's load (design review R2).
* out: the OTA's output; vref2: the reference it is held on; c_az: the core's az control (AVDD
* level, high = auto-zero).
* Why: in the auto-zero half the OTA runs in unity gain and the noise it leaves on S when az
* opens goes as about 4.4 kT/(C_L + C_S) (doc/notes-ota.md). More load on OUT in that half only
* lowers it without slowing the integrate half, whose settling (core_tran) bounds Cl. 12 pF
* stopped the auto-zero half settling (S's auto-zeroed level spread over 60 uV from pulse to
* pulse); 6 pF keeps it (doc/design-notes.md, "Noise on the load the logic presents").
.subckt notac_azl out vref2 c_az vdd vss
* complement of az for the two switches
XAZI c_az az_b vdd vss notac_inv
* CLZ = 6 pF (cap_cmim, 63.2 um square as Cl): top plate on clz, bottom plate on vss
XCLZ clz vss cap_cmim w=63.2u l=63.2u
* OUT to clz in auto-zero: OUT sits near VREF2 there, both halves conduct; wn = 1u, wp = 2u
* (~2 kohm) gives 12 ns with 6 pF, far inside the 875 ns of the auto-zero half
XAZL out clz c_az az_b vdd vss notac_tg wn=1u wp=2u
* clz to VREF2 outside auto-zero (4.75 us of reset or 1.125 us a period to settle): small
XAZR clz vref2 az_b c_az vdd vss notac_tg wn=0.6u wp=1.2u
* estimated wire load: clz wiring between CLZ and the two switches
Cest_clz clz vss 20f
.ends notac_azl
