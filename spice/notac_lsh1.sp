* notac_lsh1: DVDD -> AVDD level shifter with a single output (1.2 V -> 3.3 V), no static current.
* For a control whose complement at AVDD drives nothing (the nine channel-level controls in
* notac_channel); where both outputs are used (the trim) notac_lsh stays.
* in / inb: true / complement pair at DVDD level from kit cells on DVDD (sg13g2_buf_1 / sg13g2_inv_1).
* out follows in, full AVDD swing (0 / vdd).
*
* The latch is notac_lsh's, device for device: a ratioed cross-coupled latch whose hv NMOS
* pull-downs (gates at DVDD) must win against long, narrow cross-coupled PMOS at design-review F4
* (ss, -40 C, DVDD 1.08 V, AVDD 3.6 V). notac_lsh's output section gives the figures (pull-up
* 17 uA against pull-down 66 uA at F4); they are DC currents and do not depend on node loads.
* Only the out inverter is kept: 6 MOS instead of 8.
* Static current: one side of the latch is off in each state: leakage only.
.subckt notac_lsh1 in inb out dvdd vdd vss
* pull-downs: hv NMOS, gate at DVDD; wide and minimum length for drive at 1.08 V, -40 C (F4)
XMN1 a in  vss vss sg13_hv_nmos w=2u l=0.45u ng=2
XMN2 b inb vss vss sg13_hv_nmos w=2u l=0.45u ng=2
* latch pull-ups: long, narrow hv PMOS: current-limited so the pull-downs win at F4
XMP1 a b vdd vdd sg13_hv_pmos w=0.4u l=3u ng=1
XMP2 b a vdd vdd sg13_hv_pmos w=0.4u l=3u ng=1
* output inverter: out = not(a) (a falls when in rises). Sized to drive about 100 fF of control
* line in a few ns; kept small to load a lightly.
XMNO out a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMPO out a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
* No matching load on b (no dummy inverter in place of notac_lsh's outb stage). Node a keeps the
* load it had in notac_lsh, so out's edges see the same a; b only loses about 1.3 um2 of gate.
* Which pull-down wins is set by the DC ratio of pull-down to pull-up current, which no node
* capacitance enters; a lighter b only speeds its rise through the weak XMP2 (the slow half of a
* rising input) and its fall through XMN2. Both latch nodes are held by an on device in either
* state, so the lighter b holds as well as before. A dummy gate would bring back two of the
* evaluated devices that this cell exists to remove. Checked by the lsh1 bench at tt, slow_cold,
* fast_hot and the F4 crossing with 20 mismatch samples.
* estimated wire load on the internal nodes (a carries the output stage's gate wiring too)
Cest_a a vss 2f
Cest_b b vss 2f
* estimated wire load on the output inside the cell (the line beyond it is its user's load)
Cest_out out vss 3f
.ends notac_lsh1
