* notac_comp: StrongARM comparator (sg13_hv at AVDD) with an SR latch on DVDD.
* clk (AVDD level) high = evaluate, low = reset: every internal node is precharged to AVDD and the
* tail is off, so there is no static current while idle. In evaluation the output above the
* stronger input falls: inp > inn pulls outn low. Buffered twice, outn and outp drive a NAND SR latch on DVDD (hv devices: their
* gates take AVDD-level set/reset, their supply is DVDD, so q is a 1.2 V level) sets q = 1 on
* outn low, q = 0 on outp low, and holds while clk is low (both inputs high).
* Inputs sit at 1.4 to 2.7 V (follower outputs), so the input pair is NMOS.
.subckt notac_comp inp inn clk q dvdd vdd vss
* tail switch: on only while clk is high; 4u/0.45u gives a few ns of decision at 1.4 V input
XMt tail clk vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* input pair: 8u/1u each, sigma(dVt) = 7 mV*um*sqrt(2)/sqrt(8 um2) = 3.5 mV for the pair
* (kit hv NMOS mismatch), leaving room for the latch's share in the 8 mV sigma budget
XM1 p inp tail vss sg13_hv_nmos w=8u l=1u ng=2
XM2 n inn tail vss sg13_hv_nmos w=8u l=1u ng=2
* cross-coupled NMOS: 2u/1u; long L to keep their mismatch (referred through gm1) small
XM3 outn outp p vss sg13_hv_nmos w=2u l=1u ng=1
XM4 outp outn n vss sg13_hv_nmos w=2u l=1u ng=1
* cross-coupled PMOS: 4u/1u, regenerate to AVDD
XM5 outn outp vdd vdd sg13_hv_pmos w=4u l=1u ng=1
XM6 outp outn vdd vdd sg13_hv_pmos w=4u l=1u ng=1
* precharge PMOS on the outputs and on the pair's drains (no memory from the last decision)
XM7 outn clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XM8 outp clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XM9 p clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XM10 n clk vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
* estimated wire loads on the regenerating nodes
Cest_outn outn vss 5f
Cest_outp outp vss 5f
* estimated wire loads: tail and the pair's drains p, n (they float in part of each edge; a
* channel run of the first cut stopped at the comparator's reset edge, doc/design-notes.md)
Cest_tail tail vss 5f
Cest_p p vss 5f
Cest_n n vss 5f
* ---- buffers: two notac_inv on each side, so outn and outp see equal loads whatever the
* latch holds (the latch gates' capacitance depends on its state: hung on outn/outp directly it
* made a state-dependent offset of more than 2 mV, q kept its last value; doc/notes-sh.md) ----
xbn1 outn outn1 vdd vss notac_inv
xbn2 outn1 sn vdd vss notac_inv
xbp1 outp outp1 vdd vss notac_inv
xbp2 outp1 rn vdd vss notac_inv
* ---- NAND SR latch on DVDD: q = nand(sn, qb), qb = nand(rn, q); sn, rn = buffered outn, outp ----
* hv devices at 1.08 to 1.32 V: the feedback gates see only DVDD (0.2 to 0.5 V of overdrive),
* so both halves are wide; the set/reset NMOS see AVDD on their gates and are strong.
* q side: PMOS pull-ups in parallel, NMOS stack in series
XMq1 q sn dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1
XMq2 q qb dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1
XMq3 q sn nq vss sg13_hv_nmos w=2u l=0.45u ng=1
XMq4 nq qb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
* qb side
XMb1 qb rn dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1
XMb2 qb q dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1
XMb3 qb rn nb vss sg13_hv_nmos w=2u l=0.45u ng=1
XMb4 nb q vss vss sg13_hv_nmos w=2u l=0.45u ng=1
* estimated wire loads on the latch outputs
Cest_q q vss 5f
Cest_qb qb vss 5f
* estimated wire loads: buffer nodes and the latch's stack nodes
Cest_outn1 outn1 vss 3f
Cest_outp1 outp1 vss 3f
Cest_sn sn vss 3f
Cest_rn rn vss 3f
Cest_nq nq vss 2f
Cest_nb nb vss 2f
.ends notac_comp
