# notac_core: layout notes (first cut)

The drawn core of the architecture (section 2, notac_core; section 6, layout): notac_ota with
C1, Cf, Cl and the az, cff and cfr switches. `layout/notac_core.py` builds it from the kit's
PCells (SG13_dev: nmosHV, pmosHV, cmim) and hand-placed wires, and writes
build/layout/notac_core.gds. 273 x 197 um (53,938 um2). Picture: `make layout-png` (tools/plot_layout.py).

![notac_core layout](notac_core_layout.png)

## Floorplan

From the bottom up:

- ptap strip (vss, label on Metal1); every NMOS source on vss runs straight down to it. A Metal2
  strap lies over the strip, joined to its Metal1 every micron, and the strip has a Metal3 riser at
  each end: the left one to the band's vss line, the right one (right of the NMOS row) up to the
  dummy ring's Metal5, which is vss through Cl's bottom plate.
- NMOS row, activ tops aligned: the switches' and inverters' NMOS at the left end (az's two TGs and
  XAZT, cff's XCFF and its dummy XCFD, cfr), then the sinks XMN1 and XMN2 side by side, the
  cascodes XMN3 and XMN4 in the same order, and the bias XMNB, XMNR, XMNP, XMNC, XMBA. Gates joined
  by a poly bar above the fingers, contacted left of the activ.
- Routing channel, one Metal2 track a net (24 tracks, 0.7 um pitch; p is the lowest, so that cff's
  P strips rise 0.7 um beside its OUT strip). NMOS terminals rise to their
  track on Metal3 (Via1 + Via2 landing above the row); PMOS terminals come down on Metal1. The two
  never share a layer in the channel, so no crossing has to be planned.
- PMOS row, activ bottoms aligned, in four n-wells: vdd (switches, inverters), tail (input pair),
  vdd (tail source, bias, mirror), ls (XMBF, body on its source). Each well has an ntap strip
  above the row; the two vdd strips are joined on Metal2 (vdd label).
- Band of Metal4 lines, from the bottom s, p, vss, out, fed by Metal3 risers left of both rows in
  the order out, vss, p, s from the left: vss lies between OUT and both S and P on both layers, and
  OUT's line is the top one, nearest Cl, so that no S or P line passes under OUT's drop.
- Cl (one 63.2 um MIM on OUT and vss) at the left; the C1/Cf array at the right.

The switches and their inverters sit at the left end of both rows, next to the s riser and the
pair's s gates, so S's track is short on the transistor side.

**Input pair, common centroid.** XMP1 and XMP2 (200u/0.6u, 20 fingers each) are drawn as eight
devices of 50u/0.6u with 5 fingers, in the order A B B A A B B A along the row, in one n-well on
tail with its own ntap strip. Sources on tail, drains on f1 (A) and f2 (B), each on its track.
A dummy of two fingers of the same 10u/0.6u (XDPL, XDPR) sits at each end of the row, gate,
source and drain on tail (the well), so that the end segments have the inner ones' neighbours and
sit 3.5 um further from the well's edge; the match drops them (every terminal on one net), and so
does the merge of the extraction.

## Unit capacitor, array and dummies

- **Unit**: cmim 11.0 x 11.0 um, 121 um2, on a 12.87 um pitch. The kit's model makes 0.1815 pF
  of area and 1.8 fF of perimeter: 0.1833 pF a unit at tt (MIM +-10% at the cap corners). The
  first cut's 10.83 um unit gave 1.9% too much span on the extraction (design notes, "The drawn
  core in the channel"); 11.0 um centres it.
- **Why 34 and 30 units**: C1 and Cf from one unit of at most 0.2 pF, in the ratio that centres
  the span with C1 at most 6.5 pF (F9). C1 = 34 units = 4114 um2, 6.231 pF as the kit makes it;
  Cf = 30 units = 3630 um2, 5.498 pF. The schematic's defaults (c1 = 6.171p, cf = 5.445p) are
  these areas, which the match compares; its squares have less perimeter than the units, so the
  drawn capacitors are about 0.8% larger than the schematic's at the same area. Every deck
  simulates the extraction.
- **Array**: 8 x 8 active units, rows X P P X X P P X from the bottom (C1's bottom plate on X,
  Cf's on P), with the units at (row 1, column 0) and (row 6, column 7) moved from P to X: the
  pattern is symmetric about the array's centre. Top plates of all 64 are S (TopMetal1 bar along
  each row). A centre spine splits each row; S comes down it on Metal5 from a TopVia1 under each
  row's bar. Bottom plates are Metal5 strips merged over runs of one net, reached from Metal4
  buses under the array: X at columns 0 and 7 (joined above the array, x label on Metal4), P at
  columns 1 and 6 (down to the band).
- **Dummies**: a full ring of 36 units around the 8 x 8, each with its top plate tied to its
  bottom plate through a TopVia1 outside the MIM; their Metal5 is one piece, joined to Cl's bottom
  plate, so the ring sits on vss. The match drops them (both plates on one net).

## Checks (run: `signoff run signoff/notac_core.toml`, folder build/signoff/notac_core)

- **DRC**: pass, no violation in the kit's KLayout decks (main and maximal, one thread). Density
  and antenna rules are not run for this cell.
- **LVS**: match, against the LVS netlists that tools/lvs_netlist.py writes from the schematics
  of notac_core, notac_ota, notac_tg and notac_inv (`make lvs-netlist`, build/lvs/): the same
  files with their estimated wire loads (Cest_*) left out, which the drawn wiring replaces. The
  boost-loop break VBST left notac_ota's schematic; the boost_loop bench breaks the extracted
  core at XMN4's gates instead.
- **pex** (figures of the 10.83 um unit; the 11.0 um unit moves the array's wiring by 1.7 um):
  1,074 fF of wiring. S carries 190 fF (48 fF to X and 54 fF to P, in parallel with C1 and Cf,
  from the spine and the S band line; the schematic's estimate was 30 fF), OUT 60 fF, P 204 fF
  (70 fF of it to X, from the Metal4 buses crossing rows of the other net), X 218 fF, ib 292 fF
  (its track and the long NMOS gate bars). This netlist is what every deck of
  signoff/notac.toml that holds notac_core simulates.
- **spec**: core_pm_integrating from the extracted core, by the channel's ota_loop bench (a
  command bench: it moves the input pair's - gates of the extracted cell to a port of their own
  and puts Tian's injection between S and them; notac.netlist.break_gates). Figures: README and
  doc/review.md, from CI's run.

## The integrator's leak in the drawn wiring

A capacitance from S to OUT is a feedback capacitor that every auto-zero half empties, and one
from P to OUT moves the floating P with OUT: each makes the integrator lose C/Cf of OUT - VREF2 a
pulse. The first cut had 4.54 fF from S to OUT (band lines and risers side by side, az's own
strips) and 1.98 fF from P to OUT; az as a T-switch with its middle on VREF2 while open, the
shielded band and risers, and p as the lowest track leave 0.13 fF and 1.28 fF (Magic's extraction,
`make extracted`); the rest of P's is cff's own strips, and cff's dummy is sized with it (design
notes, "The drawn core's leak").

## What is left

- Wire loads: S's 190 fF is six times the estimate; the s band line runs 135 um under the array
  to the spine. A riser under the spine, and X and P buses that cross only their own rows, would
  cut S-X, S-P and X-P coupling.
- The NMOS row is 270 um long (the two 126u/8u sinks); a second row would square the block, and
  would let the sinks interleave (common centroid) instead of sitting side by side.
- No guard rings around the pair or the switches; no fill; antenna rules not run.
