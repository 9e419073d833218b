# NOTAC datasheet

NOTAC is a self-calibrating capacitive readout channel on IHP SG13G2. It reads a MEMS comb-finger
half-bridge and gives a held +-0.5 V at +-2.5 g, by multi-pulse charge integration: a 1.0 V,
500 kHz square wave drives the bridge, and the charge of each rising edge passes through a
decoupling capacitor C1 into a feedback capacitor Cf, with an auto-zero of the OTA between pulses.
The pulse count N (24, 48, 96, 192 or 384) sets the gain; full scale is defined at N = 24 and the
output rate is 1 kS/s. After reset the logic searches a 6-bit trim code at N = 96 with the
channel's own comparator and latches it. The analog blocks are sg13_hv transistors at AVDD 3.0 to
3.6 V with cap_cmim and rppd; the logic is SystemVerilog for sg13g2_stdcell at DVDD 1.08 to 1.32 V.

The figures below come from simulation only: nothing here has been measured on silicon. Each
figure names its run and its netlist. The OTA with C1, Cf, its load and its switches (the cell
notac_core) is drawn from the kit's device generators, and every bench that holds that cell
simulates its extraction (capacitance only); every other block is simulated from its schematic
with estimated wire loads. No figure here comes from the real-number model.

## Contents

- [Block diagram](#block-diagram)
- [Pins](#pins)
- [Operation](#operation)
- [Operating conditions](#operating-conditions)
- [Specification at each corner](#specification-at-each-corner)
- [Plots](#plots)
- [What was run and what was not](#what-was-run-and-what-was-not)

## Block diagram

```
 VEXC ─┐                      notac_trim: 6 x 2^k Cu to EXP or EXN, + half-step Cu (search only)
 AVSS ─┤ notac_exc              │
       ├─ EXP ─┤C+├──┐          │     C1            Cf (P)       ┌─ cff ─┐
       └─ EXN ─┤C-├──┼── X ─────┴───┤├──── S ─┬─────┤├───────────┤       │
                     │  xrst: X→VREF1         ├─(-)╲ notac_ota   cfr: P→VREF2
              Cp 2pF ╪                 VREF2 ─┴─(+)╱─────────────── OUT ─┴── Cl
                     ⏚                        az: S↔OUT (unity gain)
 notac_sh:  OUT ─shs─ T ─┤Cs├─ B ─► PMOS follower ─ VOUT        (shb: B→VREF2, shh: T→VREF2)
           VREF2 ─rs─ T'─┤Cs├─ B'─► PMOS follower ─ VREFOUT     (replica, same switches)
 notac_comp (StrongARM): VOUT vs VREFOUT → comp → notac_ctrl (timing, frames, trim search)
 every control: logic → kit cells on DVDD (pair) → notac_lsh1 (out only; notac_lsh in the trim) → block
```

The five blocks of the specification ("NOTAC specification", section "What it is"), one SPICE
subcircuit each under spice/:

| block | subcircuit | job |
|---|---|---|
| excitation and reference switches | notac_exc | transmission gates drive EXP and EXN in antiphase between AVSS and VEXC; xrst ties the bridge node X to VREF1 in the conversion reset |
| OTA, auto-zeroed | notac_ota in notac_core | PMOS-input folded cascode with a gain-boosted output cascode, 5 uA bias into ib; with C1 (34 units), Cf (30 units of 0.183 pF) and the az, cff and cfr switches it is the drawn core notac_core; notac_azl adds the auto-zero load on OUT |
| trim array | notac_trim | 6-bit binary-weighted cap_cmim to EXP or EXN, (2 code - 63) Cu, and a half-step Cu used during the search only; seven level shifters inside |
| sample-and-hold | notac_sh | inverting bottom-plate S/H on Cs; PMOS source followers with their bodies on their sources; a replica path on VREF2 gives VREFOUT |
| comparator | notac_comp | StrongARM, NMOS input, decision latched at the DVDD level; used by the trim search |

Around them: one level shifter per control (DVDD to AVDD: notac_lsh1, out only, for the nine
channel-level controls; notac_lsh, true and complement, for the trim's seven), and the controller
notac_ctrl (rtl/notac_ctrl.sv), which in simulation runs in ngspice through d_cosim and Verilator
and reaches the channel through kit cells on DVDD. The top level is the subcircuit notac_channel
(spice/notac_channel.sp). The plan behind the sizes is in "NOTAC architecture", sections 1 and 2.

## Pins

The ports of notac_channel (spice/notac_channel.sp; "NOTAC architecture", section 2, top ports):

| pin | direction | level | function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply (sg13_hv devices) |
| dvdd | supply | 1.08 to 1.32 V | control inputs' kit cells, the comparator's latch |
| avss | supply | 0 V | ground of both |
| vexc | input | 1.0 V | excitation level of EXP and EXN |
| vref1 | input | 0.5 V | bridge node X in the conversion reset |
| vref2 | input | 1.0 V | OTA + input, Cf's free plate in reset, S/H reference |
| ib_ota | input | 5 uA into the pin | OTA bias |
| ib_sh | input | 5 uA into the pin | S/H followers' bias |
| exp, exn | output | AVSS to VEXC | drive of the bridge's two capacitors, in antiphase |
| x | input | about VREF1 | the bridge's common node (C1's input plate) |
| vout | output | VREFOUT +- 0.5 V at +-2.5 g | held output, valid while drdy is high (from drdy's rise to tracking in period N-1 of the next conversion) |
| vrefout | output | about 1.83 V at tt (VREF2 plus a follower's gate-source voltage) | replica reference output; the output signal is VOUT - VREFOUT |
| c_exc, c_xrst, c_az, c_cff, c_cfr, c_shs, c_shb, c_shh, c_cmp, c_half, each with its _b | input | DVDD logic | switch controls as true and complement pairs from kit cells; one notac_lsh1 each (c_half: a notac_lsh in the trim) |
| t0 to t5, t0_b to t5_b | input | DVDD logic | trim code, true and complement |
| comp | output | DVDD logic | comparator decision: 1 when VOUT > VREFOUT; clocked in search trials only, so in frames it keeps the last trial's decision |

The controller notac_ctrl takes clk (8 MHz), rst_n, nsel[2:0] (0 to 4 give N = 24 to 384; 5 to 7
act as 384), cal_req, trim_force, trim_in[5:0] and comp, and gives the ten controls, trim[5:0],
drdy (held output valid) and cal_busy (trim search running).

## Operation

- **Period** (2 us, 16 ticks of 125 ns): az opens at tick 0, cff closes at 1, EXP rises at 2 (the
  integrated edge), cff opens at 8, az closes at 9, EXP falls at 10. The OTA's offset and 1/f
  noise are sampled on S in every auto-zero half and cancel pulse by pulse.
- **Conversion**: a 4 us reset (X on VREF1, Cf's free plate on VREF2, az closed), N periods, the
  last one stretched while the S/H takes OUT (shb opens, shs, then shh ties T to VREF2). The held
  value VOUT - VREFOUT = k Gsf N Qs / Cf is valid from drdy on: drdy rises 1.75 us after the hold
  switch closes, and the comparator, whose clock edges kick VOUT and VREFOUT, is clocked only in
  search trials, never in a frame. A conversion lasts 48 us at
  N = 24 and 768 us at N = 384.
- **Frame**: 8000 ticks (1 ms, 1 kS/s): one conversion, then idle with az closed and EXP low, the
  S/H holding.
- **Calibration**: after reset and on cal_req, with the sensor at rest and the half-step
  capacitor on, six trials at N = 96, each with its own reset, sample and comparison; the code is
  latched and frames at the selected N follow. With trim_force high, conversions use trim_in and
  the search waits.

The timing is that of rtl/notac_ctrl.sv and "NOTAC architecture", section 3.

## Operating conditions

| condition | range or value | source |
|---|---|---|
| AVDD | 3.0 to 3.6 V | "NOTAC specification", section "What it is" |
| DVDD | 1.08 to 1.32 V | the same |
| temperature | -40 to 85 C | the same |
| VEXC, VREF1, VREF2 | 1.0 V, 0.5 V, 1.0 V, each through 100 ohm with 100 nF in the benches | "NOTAC architecture", section 4 |
| ib_ota, ib_sh | 5 uA each, 10 Mohm in parallel in the benches | the same |
| clock | 8 MHz, 2 ns edges, through a kit buffer | the same |
| load | 5 pF on VOUT and on VREFOUT | the same |
| sensor | C+ = 1 pF + dC + imb, C- = 1 pF - dC, 2 pF on X; full scale dC = +-100 fF (40 fF/g); imbalance imb up to +-50 fF | "NOTAC specification", section "What it is" |
| excitation | 1.0 V, 500 kHz square wave | the same |
| pulse count | N = 24 (full scale +-2.5 g), 48, 96, 192, 384 | the same |

The sign-off corners (the specification's locked limits; the same three for the drawn core):

| corner | MOS | AVDD | DVDD | temperature | rppd, MIM |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| slow_cold | ss | 3.0 V | 1.08 V | -40 C | wcs (largest R and C) |
| fast_hot | ff | 3.6 V | 1.32 V | 85 C | bcs (smallest R and C) |

The block benches were also run once at the crossings of these ranges that the corners skip
(slow and cold at 3.0 V with the MIM at bcs, fast and hot at 3.0 V, passives against
transistors): see the plot against temperature and supply below, and "Block benches at the
crossings of the specification's ranges" (doc/results/, `make crossings`).

## Specification at each corner

Every row of the specification's locked limits (at N = 24 on transistors unless the row says
otherwise), then the project's own rows of the block budgets and of the design reviews, then the
drawn core's own row, as the configuration of the run named gives them. A stretch row is printed and
gates nothing. A row with no figure carries the reason that the run's signoff/pending gives, or
says that the run had not reached it.

<!-- datasheet:rows begin: generated by tools/datasheet.py (make datasheet); do not edit -->
Generated by `make datasheet` (tools/datasheet.py) from the sign-off run of the committed decks on a clean clone (.ci/run), 2026-12-24, 44 minutes: the output folders of `signoff run signoff/notac.toml` and of `signoff run signoff/notac_core.toml` (spec/values.csv, spec/table.md and the run folders). Each corner's cell is the worst figure there (least margin; largest magnitude for a row without a limit), with the condition it was found at; the least margin is over the corners, in the row's unit; the status is signoff's own where it had judged the row (a configuration of kind models words every figure as on the schematic, whatever its cells). The last column names the bench and the netlist it simulated, read from each run's cells.spice. Do not edit by hand.

| Row | Limit | tt | slow_cold | fast_hot | Least margin | signoff's status | Bench: netlist |
|---|---|---|---|---|---|---|---|
| offset_cal | -25 to 25 mV | -5.886 (imb_ff 50; worst of 2) | -4.692 (imb_ff 50; worst of 2) | -4.122 (imb_ff 50; worst of 2) | 19.11 mV (tt) | met on the schematic | channel: extracted notac_core; other blocks schematic |
| offset_cal_mismatch | -25 to 25 mV | -7.071 (imb_ff 50, sample 4; worst of 8) | no figure | no figure | 17.93 mV (tt) | met on the schematic | channel: extracted notac_core; other blocks schematic |
| offset_pretrim (stretch) | none (reported) | -130.0 (imb_ff -50; worst of 2) | -121.8 (imb_ff -50; worst of 2) | -138.0 (imb_ff -50; worst of 2) | - | measured on the schematic (stretch) | channel: extracted notac_core; other blocks schematic |
| span_tt | 0.97 to 1.03 V | 1.017 (imb_ff -50; worst of 2) | - | - | 0.01278 V (tt) | met on the schematic | channel: extracted notac_core; other blocks schematic |
| span | 0.9 to 1.1 V | 1.017 (imb_ff -50; worst of 2) | 0.9524 (imb_ff 50; worst of 2) | 1.081 (imb_ff -50; worst of 2) | 0.01941 V (fast_hot) | met on the schematic | channel: extracted notac_core; other blocks schematic |
| supply_current | <= 200 uA | 93.41 (imb_ff 50; worst of 2) | - | - | 106.6 uA (tt) | met on the schematic | channel: extracted notac_core; other blocks schematic |
| nonlinearity | <= 0.5 %FS | 0.0234 | 0.0424 | 0.0323 | 0.4576 %FS (slow_cold) | met on the schematic | linearity: extracted notac_core; other blocks schematic |
| gain_ratio | 1.96 to 2.04 | 2.001 | 2.001 | 2.001 | 0.03872 (slow_cold) | met on the schematic | gain: extracted notac_core; other blocks schematic |
| pm_integrating | >= 60 deg | 85.75 | 85.50 | 85.78 | 25.50 deg (slow_cold) | met on the schematic | ota_loop: extracted notac_core; other blocks schematic |
| pm_autozero | >= 60 deg | 73.40 | 72.23 | 74.44 | 12.23 deg (slow_cold) | met on the schematic | ota_loop: extracted notac_core; other blocks schematic |
| noise | <= 0.5 mg rms | 0.4247 | 0.3662 | 0.4756 | 0.0244 mg rms (fast_hot) | met on the schematic | noise: extracted notac_core; other blocks schematic |
| noise_stretch (stretch) | <= 0.35 mg rms | 0.4247 | - | - | -0.07467 mg rms (tt) | missed on the schematic (stretch) | noise: extracted notac_core; other blocks schematic |
| model_agreement | <= 1 %FS | 0.4039 | 0.2946 | 0.4247 | 0.5753 %FS (fast_hot) | met on the schematic | model: extracted notac_core; other blocks schematic |
| model_sqrt_n (stretch) | <= 10 % | 12.53 | 13.30 | 11.58 | -3.300 % (slow_cold) | missed on the schematic (stretch) | model: extracted notac_core; other blocks schematic |
| logic_bench | <= 0 | 0 | - | - | 0 (tt) | met | logic: logic flow (no analog netlist) |
| logic_bench_ran | >= 20 | 993.0 | - | - | 973.0 (tt) | met | logic: logic flow (no analog netlist) |
| logic_reset | <= 0 | 0 | - | - | 0 (tt) | met | logic: logic flow (no analog netlist) |
| flow_routed | <= 0 | 0 | - | - | 0 (tt) | met | flow: logic flow (no analog netlist) |
| flow_setup_slow | >= 0 ns | 12.12 | - | - | 12.12 ns (tt) | not in signoff's table | flow: logic flow (no analog netlist) |
| flow_hold_slow | >= 0 ns | 0.3696 | - | - | 0.3696 ns (tt) | not in signoff's table | flow: logic flow (no analog netlist) |
| flow_setup_fast | >= 0 ns | 12.35 | - | - | 12.35 ns (tt) | not in signoff's table | flow: logic flow (no analog netlist) |
| flow_hold_fast | >= 0 ns | 0.0964 | - | - | 0.0964 ns (tt) | not in signoff's table | flow: logic flow (no analog netlist) |
| flow_derate | >= 5 % | 5.000 | - | - | 0 % (tt) | met | flow: logic flow (no analog netlist) |
| ota_dc_gain | >= 80 dB | 108.6 | 110.2 | 100.2 | 20.19 dB (fast_hot) | met on the schematic | ota_dc: schematic |
| ota_current | <= 60 uA | 55.12 | 54.48 | 55.73 | 4.269 uA (fast_hot) | met on the schematic | ota_dc: schematic |
| core_settle_pos | <= 50 uV | 22.00 | 20.00 | 23.00 | 27.00 uV (fast_hot) | met on the schematic | core_tran: extracted notac_core; other blocks schematic |
| core_settle_neg | <= 50 uV | 18.00 | 20.00 | 16.00 | 30.00 uV (slow_cold) | met on the schematic | core_tran: extracted notac_core; other blocks schematic |
| sh_gain | -1 to -0.97 | -0.9924 | -0.993 | -0.9916 | 0.006966 (slow_cold) | met on the schematic | sh: schematic |
| sh_pedestal_mismatch | <= 2.7 mV | 1.121 (sigma of 8 samples) | no figure | no figure | 1.579 mV (tt) | met on the schematic | sh: schematic |
| sh_droop | -2 to 2 mV | 0.0127 (; worst of 2) | 0.012 (; worst of 2) | 0.5109 (; worst of 2) | 1.489 mV (fast_hot) | met on the schematic | sh_droop: schematic |
| sh_headroom | >= 0.3 V | 0.9229 | 0.519 | 1.328 | 0.219 V (slow_cold) | met on the schematic | sh: schematic |
| sh_settle | <= 1000 ns | 615.5 | 585.5 | 642.5 | 357.5 ns (fast_hot) | met on the schematic | sh: schematic |
| comp_resolves | >= 1 | 1.000 | 1.000 | 1.000 | 0 (tt) | met on the schematic | comp: schematic |
| comp_offset_sigma | <= 8 mV | 3.061 (sigma of 8 samples) | no figure | no figure | 4.939 mV (tt) | met on the schematic | comp: schematic |
| comp_decide | <= 20 ns | 1.999 (; worst of 3) | 2.719 (; worst of 3) | 1.878 (; worst of 3) | 17.28 ns (slow_cold) | met on the schematic | comp: schematic |
| lsh_delay | <= 20 ns | 3.637 | 3.805 | 3.500 | 16.19 ns (slow_cold) | met on the schematic | lsh: schematic |
| lsh_delay_f4 | <= 20 ns | - | 3.443 (vdd 3.6, sample 8; worst of 20) | - | 16.56 ns (slow_cold) | met on the schematic | lsh: schematic |
| lsh_static | <= 100 nA | 0.001024 | 1.28e-05 | 0.1655 | 99.83 nA (fast_hot) | met on the schematic | lsh: schematic |
| lsh1_delay | <= 20 ns | 3.450 | 3.521 | 3.365 | 16.48 ns (slow_cold) | met on the schematic | lsh1: schematic |
| lsh1_delay_f4 | <= 20 ns | - | 3.070 (vdd 3.6, sample 6; worst of 20) | - | 16.93 ns (slow_cold) | met on the schematic | lsh1: schematic |
| lsh1_static | <= 100 nA | 0.0008868 | 9.79e-06 | 0.1338 | 99.87 nA (fast_hot) | met on the schematic | lsh1: schematic |
| sensor_charge | -0.1 to 0.1 % | -0.03523 | -0.03741 | -0.0322 | 0.06259 % (slow_cold) | met on the schematic | exc: schematic |
| exc_settle | <= 375 ns | 30.62 | 32.36 | 28.36 | 342.6 ns (slow_cold) | met on the schematic | exc: schematic |
| trim_range_pos | >= 60 fF | 134.3 | 146.5 | 122.0 | 62.04 fF (fast_hot) | met on the schematic | trim: schematic |
| trim_range_neg | -200 to -60 fF | -134.3 | -146.5 | -122.0 | 53.46 fF (slow_cold) | met on the schematic | trim: schematic |
| trim_half_step | -0.55 to -0.45 | -0.5 | -0.5 | -0.5 | 0.04999 (slow_cold) | met on the schematic | trim: schematic |
| trim_dnl | <= 0.5 | 2.138e-05 | 1.73e-05 | 2.257e-05 | 0.5 (fast_hot) | met on the schematic | trim: schematic |
| boost_pm | >= 60 deg | 74.38 | 74.01 | 74.68 | 14.01 deg (slow_cold) | met on the schematic | boost_loop: extracted notac_core; other blocks schematic |
| boost_pm_az | >= 60 deg | 74.20 | 73.82 | 74.50 | 13.82 deg (slow_cold) | met on the schematic | boost_loop: extracted notac_core; other blocks schematic |
| ota_start | >= 1 | 1.000 | 1.000 | 1.000 | 0 (tt) | met on the schematic | ota_start: extracted notac_core; other blocks schematic |
| core_span | 0.9 to 1.1 V | 1.012 | 0.9565 | 1.075 | 0.02495 V (fast_hot) | met on the schematic | core_span: extracted notac_core; other blocks schematic |
| core_leak | -0.0001 to 0.0001 | 1.418e-06 | -8.42e-06 | -4.866e-06 | 9.158e-05 (slow_cold) | met on the schematic | core_leak: extracted notac_core; other blocks schematic |
| model_leak | -0.0001 to 0.0001 | 8.815e-05 | 6.759e-05 | 8.134e-05 | 1.185e-05 (tt) | met on the schematic | model: extracted notac_core; other blocks schematic |
| gain_ratio_close | 1.99 to 2.01 | 2.001 | 2.001 | 2.001 | 0.00872 (slow_cold) | met on the schematic | gain: extracted notac_core; other blocks schematic |
| sh_kick | <= 3.7 mV | 0.5823 | 0.4588 | 0.7492 | 2.951 mV (fast_hot) | met on the schematic | sh: schematic |
| ready_settled | -0.25 to 0.25 mV | -0.0001 (imb_ff -50; worst of 2) | 0.0065 (imb_ff -50; worst of 2) | -0.0114 (imb_ff -50; worst of 2) | 0.2386 mV (fast_hot) | met on the schematic | channel: extracted notac_core; other blocks schematic |
| core_pm_integrating (notac_core) | >= 60 deg | 85.74 | 85.49 | 85.77 | 25.49 deg (slow_cold) | met | ota_loop: extracted notac_core; other blocks schematic |
<!-- datasheet:rows end -->

The noise rows are an estimate, not a simulation of noise in a transient (ngspice has no
periodic noise analysis and its devices are silent in transient): .noise on the extracted core in
both the integrating and the auto-zero configuration, plus the kT/C terms of the switches and the
S/H, each term printed by the noise bench (design notes, "Noise on the load the logic presents").

## Plots

<!-- datasheet:figures begin: generated by tools/datasheet.py (make datasheet); do not edit -->
Drawn by `make datasheet` (tools/datasheet.py) from the sign-off run of the committed decks on a clean clone (.ci/run), 2026-12-24, 44 minutes. Do not edit by hand.

![Transfer and nonlinearity](datasheet_transfer.png)

Transfer curve and its residuals from the best-fit line at N = 24: the nine held values of the linearity bench (trim forced to mid-code, imb 0) at tt, slow_cold, fast_hot, read as the bench's post script reads them (10 us after each drdy); the bench's OTA, C1, Cf and switches are the extracted core, every other block its schematic. The legend gives each corner's slope and nonlinearity, the dashed lines the row's 0.5 %FS (2.5 mV).

![One conversion](datasheet_conversion.png)

One conversion of the calibrated channel run at tt, imb -50 fF (channel bench, extracted core, other blocks schematic, logic in d_cosim): frame 2, the sensor at +2.5 g. OUT steps once a period while the 24 rising edges are integrated, the sample-and-hold takes it at the end, and drdy marks the held value valid (508.6 mV, read 20 us after drdy rises as the channel bench reads it). The deck writes its record at 1 us steps (`linearize`), so OUT's two half-periods are sampled, not resolved.

![Main figures at each corner](datasheet_corners.png)

Each main figure at the three sign-off corners, every figure of the run (both imbalances, the mismatch samples at tt for the offset), with the row's limit dashed; the channel, linearity, gain, ota_loop and noise benches hold the extracted core. Process, supply and temperature move together from corner to corner, as the specification's corners set them; the supply current row is held at tt only.

![Against temperature and supply](datasheet_crossings.png)

Block figures against temperature and AVDD: the noise estimate and the OTA loop's phase margins (on the extracted core) and the OTA's DC gain (schematic), at the three sign-off corners (open markers, this run) and at the crossing runs of `make crossings` and the corner runs they start from (filled, runs started 2026-12-24T22:14 to 2026-12-24T22:24 from commits b30e2cd, fc9d298; "Block benches at the crossings of the specification's ranges" in doc/results/). The channel, linearity and gain benches were not run at the crossings.

The drawn core's layout is doc/notac_core_layout.png (`make layout-png`, below). The model's noise against N is made by `make noise-sweep` and lands in [doc/results/](results/) (a table and a PNG); it is not drawn here.
<!-- datasheet:figures end -->

![notac_core layout](notac_core_layout.png)

The drawn core notac_core (layout/notac_core.py, the kit's device generators, 264 x 196 um):
the OTA with a common-centroid input pair, C1 and Cf from one 11.0 um unit with dummies, and the
az, cff and cfr switches beside the summing node. Its DRC and LVS are judged by
`signoff run signoff/notac_core.toml` (the notes on the core layout).

## What was run and what was not

- The run named above the table: `.ci/run` on a clean clone, which builds everything and runs
  `signoff run` on signoff/notac.toml and then on signoff/notac_core.toml, whole: every bench at
  tt, slow_cold and fast_hot, the fixed-seed mismatch samples of the rows that ask for them, the
  channel with its logic in d_cosim at both imbalances. The tables and plots are generated from
  that run's output folders; nothing in them is typed in. Where the run had not finished when
  they were generated, the note above the table says so and names the runs that had no complete
  record; a plot without its record says why it is not drawn.
- The run named finished: `signoff run signoff/notac.toml` gave SIGNOFF PASS and signoff/notac_core.toml
  SIGNOFF PASS; `.ci/run` took 39 minutes on 8 cores, its sign-off 272 minutes of CPU. In its channel-level decks the logic's
  output drivers are sources behind 2 kohm (benches/rig.inc), not kit cells.
- Run once, outside CI: the block benches at the crossings (`make crossings`).
- Not run: the channel, linearity and gain benches at the crossings; any N other than 24, 48 and
  96 on transistors. The model's rows come from the model bench (the model's parameters from block
  runs at the corner, against one transistor conversion); the model's noise against N and its
  sine records come from `make noise-sweep` and `make sine` into [doc/results/](results/).
- Not simulated: noise in a transient (see the note under the table), the extracted wiring
  outside notac_core (the other blocks carry estimated wire loads), inductance, and any package or
  pad.

To regenerate: copy a sign-off run's output folders (build/signoff/notac and
build/signoff/notac_core of `.ci/run`) to build/datasheet/, and its source tree's signoff/ folder
to build/datasheet/src/signoff/ (the rows and pending list that the run had), then
`make datasheet`.
