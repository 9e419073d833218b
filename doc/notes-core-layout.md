# notac_core: layout notes (first cut)

The drawn core of the architecture (section 2, notac_core; section 6, layout): notac_ota with
C1, Cf, Cl and the az, cff and cfr switches. `layout/notac_core.py` builds it from the kit's
PCells (SG13_dev: nmosHV, pmosHV, cmim) and hand-placed wires, and writes
build/layout/notac_core.gds. 264 x 196 um (51,753 um2).

![notac_core layout](notac_core_layout.png)

## Floorplan

From the bottom up:

- ptap strip (vss, label on Metal1); every NMOS source on vss runs straight down to it.
- NMOS row, activ tops aligned: the switches' and inverters' NMOS at the left end, then XMN1,
  XMN3, XMNB, XMNR, XMNP, XMNC, XMBA, XMN4, XMN2. Gates joined by a poly bar above the fingers,
  contacted left of the activ.
- Routing channel, one Metal2 track a net (23 tracks, 0.7 um pitch). NMOS terminals rise to their
  track on Metal3 (Via1 + Via2 landing above the row); PMOS terminals come down on Metal1. The two
  never share a layer in the channel, so no crossing has to be planned.
- PMOS row, activ bottoms aligned, in four n-wells: vdd (switches, inverters), tail (input pair),
  vdd (tail source, bias, mirror), ls (XMBF, body on its source). Each well has an ntap strip
  above the row; the two vdd strips are joined on Metal2 (vdd label).
- Band of Metal4 lines (vss, out, s, p) fed by Metal3 risers left of both rows.
- Cl (one 63.2 um MIM on OUT and vss) at the left; the C1/Cf array at the right.

The switches and their inverters sit at the left end of both rows, next to the s riser and the
pair's s gates, so S's track is short on the transistor side.

**Input pair, common centroid.** XMP1 and XMP2 (200u/0.6u, 20 fingers each) are drawn as eight
devices of 50u/0.6u with 5 fingers, in the order A B B A A B B A along the row, in one n-well on
tail with its own ntap strip. Sources on tail, drains on f1 (A) and f2 (B), each on its track.

## Unit capacitor, array and dummies

- **Unit**: cmim 10.83 x 10.83 um, 117.29 um2. The kit's model makes 0.1759 pF of area and
  1.7 fF of perimeter: 0.1777 pF a unit at tt (MIM +-10% at the cap corners).
- **Why 34 and 30 units**: C1/Cf = 6/5.28 = 25/22. With units of at most 0.2 pF, 27 units give
  Cf = 5.28 pF but C1 would need 30.7 units; 30 and 34 units keep Cf exact and C1 0.3% low in
  area, inside the match's 1%. C1 = 34 units = 3987.8 um2, 6.041 pF as the kit makes it (the
  schematic's single square: 6.010 pF); Cf = 30 units = 3518.7 um2, 5.330 pF (the schematic's
  three squares at cf = 5.28p: 5.296 pF). The perimeter of the small units makes the drawn Cf
  0.6% larger than the schematic's at the same area; the span goes as 1/Cf.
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

## Checks (run: `signoff run signoff/notac_core.toml -j 1`, folder build/signoff/notac_core)

- **DRC**: pass, no violation in the kit's KLayout decks (main and maximal, one thread). Density
  and antenna rules are not run for this cell.
- **LVS**: fail, not compared: the schematic holds ideal elements (XOTA/VBST and 20 estimated wire
  loads Cest_* in notac_core, notac_ota and the three notac_inv). A scratch comparison in the
  build folder, against a copy of the four schematics with those 21 elements taken out, VBST as a
  wire (XMN4's gate on cnb) and cf = 5.28p, matched. With cf = 5.4p (notac_core's default) the
  same comparison fails on Cf: 3600 um2 in the schematic against 3518.7 um2 drawn; with 5.0p, 3333
  um2. So the schematic needs: no Cest_* loads once drawn (the extraction gives them), no VBST
  (the boost-loop bench then needs a break of its own), and its default cf at the value the
  channel sets (5.28p).
- **pex**: 1,074 fF of wiring. S carries 190 fF (48 fF to X and 54 fF to P, in parallel with C1
  and Cf, from the spine and the S band line; the schematic's estimate was 30 fF), OUT 60 fF, P
  204 fF (70 fF of it to X, from the Metal4 buses crossing rows of the other net), X 218 fF, ib
  292 fF (its track and the long NMOS gate bars).
- **spec**: core_pm_integrating pass on the extracted core: 85.04 / 84.09 / 85.55 deg at tt /
  slow_cold / fast_hot (at least 60), loop gain unity at 1.97 / 2.15 / 1.86 MHz, 65.9 / 66.7 /
  65.4 dB at 1 kHz. The bench is `benches/ota_loop_core.sp`: the extracted core has no point
  between S and the OTA's gate at which ota_loop could break the loop, so the deck drives the +
  input and takes T = H/(1 - H) from H = v(s)/v(vref2). On the schematic at tt it gave 84.9 deg
  against ota_loop's 83.7 deg (Tian at the gate, with Cf 5.28 against 5.4 pF).

## What is left

- LVS: the schematic changes above (not made here; the spice sources are not this change's files).
- The auto-zero phase margin on the extracted core (this injection does not hold with cfr closed).
- Wire loads: S's 190 fF is six times the estimate; the s band line runs 135 um under the array
  to the spine. A riser under the spine, and X and P buses that cross only their own rows, would
  cut S-X, S-P and X-P coupling.
- The NMOS row is 257 um long (the two 126u/8u sinks); a second row would square the block.
- No guard rings around the pair or the switches; no fill; antenna rules not run.
