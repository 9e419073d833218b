* notac_lsh: DVDD -> AVDD level shifter (1.2 V -> 3.3 V), no static current.
* in / inb: true / complement pair at DVDD level from the logic's output drivers: kit cells on DVDD
* (sg13g2_buf_1 / sg13g2_inv_1) in the product and in the lsh bench; in the channel-level decks,
* DVDD-scaled sources behind 2 kohm (benches/rig.inc).
* out follows in, outb is its complement, both full AVDD swing (0 / vdd).
*
* Topology: ratioed cross-coupled latch. The hv NMOS pull-downs (gates at DVDD) must win against the
* cross-coupled PMOS, which have |Vgs| = AVDD. The worst case is design-review F4: ss, -40 C,
* DVDD 1.08 V, AVDD 3.6 V. There the hv NMOS threshold is about 0.61 V (0.1 uA at 1u/0.45u, run
* dev f4), so Vgs = 1.08 V leaves about 0.45 V of drive, while an hv PMOS has its full 3.6 V.
* The fix here is current limiting by size: the latch PMOS are long and narrow and the pull-downs
* wide and minimum length. With both drains at AVDD/2, a latch PMOS gives 17 uA and a pull-down
* 66 uA at F4 (ratio 3.8; 8.8 at tt, 11.9 at fast_hot; a scratch device run), so a pull-down
* always wins, also under mismatch (F4, 20 samples: worst delay 3.4 ns against 20 ns).
* The weak latch only has to charge its own small internal node; the AVDD-level output is driven by an inverter stage of normal strength.
* Static current: one side of the latch is off in each state: leakage only.
.subckt notac_lsh in inb out outb dvdd vdd vss
* pull-downs: hv NMOS, gate at DVDD; wide and minimum length for drive at 1.08 V, -40 C (F4)
XMN1 a in  vss vss sg13_hv_nmos w=2u l=0.45u ng=2
XMN2 b inb vss vss sg13_hv_nmos w=2u l=0.45u ng=2
* latch pull-ups: long, narrow hv PMOS: current-limited so the pull-downs win at F4
XMP1 a b vdd vdd sg13_hv_pmos w=0.4u l=3u ng=1
XMP2 b a vdd vdd sg13_hv_pmos w=0.4u l=3u ng=1
* output inverters: out = not(a) (a falls when in rises), outb = not(b).
* Sized to drive about 100 fF of control line in a few ns; kept small to load a, b lightly.
XMNO out a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMPO out a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMNOB outb b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMPOB outb b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
* estimated wire load on the internal nodes
Cest_a a vss 2f
Cest_b b vss 2f
* estimated wire load on the outputs inside the cell (the line beyond it is its user's load)
Cest_out out vss 3f
Cest_outb outb vss 3f
.ends notac_lsh
