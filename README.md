# NOTAC

NOTAC is a self-calibrating capacitive readout channel on IHP SG13G2. It turns a MEMS
comb-finger half-bridge into a held +-0.5 V at +-2.5 g by multi-pulse charge integration: a 1.0 V,
500 kHz square wave drives the bridge, and the charge of each rising edge passes through a
decoupling capacitor C1 into a feedback capacitor Cf, with a per-pulse auto-zero of the OTA in
between. N = 24 to 384 pulses set the gain; full scale is at N = 24 and the output rate is
1 kS/s. After reset the logic searches a 6-bit trim code at N = 96 with the comparator and
latches it. Analog blocks are sg13_hv transistors at AVDD 3.0 to 3.6 V with cap_cmim and rppd; the
logic is SystemVerilog for sg13g2_stdcell at DVDD 1.08 to 1.32 V, run in ngspice through d_cosim
and Verilator.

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
 every control: logic → kit cells on DVDD (pair) → notac_lsh → block
```

## Results

Figures from the schematic with estimated wire loads; none is from an extracted layout (the drawn
core's only row, its phase margin, is judged from its extraction in signoff/notac_core.toml: see
below). Unless a row says otherwise they come from the signoff run of CI on a clean clone
(`signoff run signoff/notac.toml`, 71 minutes for the whole of .ci/run on 8 cores; its verdict
failed only on seven rows that signoff/pending had kept as guards and under which nothing failed,
since removed); `signoff sim signoff/notac.toml BENCH --corner C` repeats one
bench and gives the same figures. Every channel-level run of that CI run reached its end (the
14 channel runs, three linearity and three gain runs). A calibrated channel run takes 27 to 30 minutes of CPU, against the 8 minutes wanted
(signoff/pending, channel_runtime).

| row | limit | figure | run |
|---|---|---|---|
| span_tt | 0.97..1.03 V | 0.9960 / 1.0053 V at imb +50 / -50 fF | channel, tt |
| span | 0.90..1.10 V | 0.943 to 1.065 V (slow_cold 0.943 / 0.952, fast_hot 1.055 / 1.065 V) | channel, three corners, imb +-50 fF |
| offset_cal | +-25 mV | -3.81 to +4.09 mV (tt +4.09 / -0.75, slow_cold +3.89 / -1.55, fast_hot -3.81 / -1.90 mV) | channel, three corners, imb +50 / -50 fF |
| offset_cal_mismatch | +-25 mV | -1.87 to +3.75 mV in all eight runs (codes 43 / 20) | channel, tt, 4 samples, imb +-50 fF |
| offset_pretrim (reported) | none | -125.7 to +139.1 mV; trim codes 18 to 44 | channel |
| supply_current | <= 200 uA | 94.9 / 96.5 / 97.9 uA | channel, slow_cold / tt / fast_hot |
| gain_ratio | 1.96..2.04 | 2.0052 / 2.0041 / 2.0064 | gain, tt / slow_cold / fast_hot |
| nonlinearity | <= 0.5 %FS | 0.038 / 0.029 / 0.057 %FS | linearity, tt / slow_cold / fast_hot |
| pm_integrating | >= 60 deg | 83.7 / 82.8 / 84.2 deg | ota_loop, tt / slow_cold / fast_hot |
| pm_autozero | >= 60 deg | 79.3 / 78.2 / 80.1 deg | ota_loop, tt / slow_cold / fast_hot |
| noise (estimate: .noise plus kT/C, the load the logic presents) | <= 0.5 mg rms | 0.519 / 0.448 / 0.586 mg (missed at tt and fast_hot; signoff/pending) | noise, tt / slow_cold / fast_hot |
| noise_stretch | <= 0.35 mg rms | 0.519 mg (missed) | noise, tt |
| model_agreement | <= 1.0 %FS | 0.032 / 0.030 / 0.058 %FS: held output at +2.5 g of the model (Icarus) against the transistors (schematic, notac_core extracted) | model, tt / slow_cold / fast_hot (signoff sim, one run each) |
| model_sqrt_n (stretch) | <= 10 % | 19.2 / 19.6 / 18.9 % (missed; doc/design-notes.md) | model, same runs |
| core_pm_integrating (drawn core) | >= 60 deg | 85.0 / 84.1 / 85.6 deg from the extraction (CI); LVS open (signoff/pending) | ota_loop_core, signoff/notac_core.toml |
| boost_pm (project, R7) | >= 60 deg | 86.6 / 86.0 / 87.1 deg | boost_loop |
| ota_start (project, R7) | = 1 | 1 / 1 / 1 | ota_start |
| core_span (project, R4) | 0.90..1.10 V | 1.0005 / 0.9475 / 1.0597 V | core_span |
| ota_dc_gain (project, F5) | >= 80 dB | 105.4 / 110.1 / 92.1 dB | ota_dc, tt / slow_cold / fast_hot |
| ota_current (project) | <= 60 uA | 58.2 / 57.2 / 59.0 uA | ota_dc, tt / slow_cold / fast_hot |
| sh_gain (project, F1) | -1.00..-0.97 | -0.992 / -0.993 / -0.992 | sh, tt / slow_cold / fast_hot |
| sh_kick (project, R3) | <= 3.7 mV | 0.58 / 0.46 / 0.75 mV | sh |
| core_settle (project) | <= 50 uV | 12.8 to 26.8 uV | core_tran, three corners |
| sensor_charge (known answer) | +-0.1 % | -0.013 % | exc, tt |
| trim_range_pos / neg | >= 60 / <= -60 fF | +122.0 to +146.5 / -122.0 to -146.5 fF over the corners | trim |
| trim_half_step (F3) | -0.55..-0.45 LSB | -0.500 | trim, tt |
| lsh_delay_f4 (F4 crossing) | <= 20 ns | 3.44 ns worst of 20 samples | lsh, slow_cold at AVDD 3.6 V |

The block benches were also run once at the crossings that the specification's ranges allow
(F5: ss, -40 C, AVDD 3.0 V with MIM at bcs; ff, 85 C, 3.0 V; passives against transistors):
every row held, with the old noise bench at 0.4995 mg at its closest (doc/results/crossings.md,
`make crossings`, from the sources as they stood before Cf moved to 5.28 pF).

![Channel at tt, imb -50 fF, schematic](doc/channel_tt_m50.png)

The plot is the calibrated channel run at tt, imb -50 fF (the run of CI, schematic): the six trials
of the search at N = 96 (OUT and the held VOUT - VREFOUT shrink as the code settles on 43), then
frames at N = 24 at rest (-0.75 mV held at the end of the frame), at +2.5 g and at -2.5 g,
1.0053 V of span.

The drawn core (layout/notac_core.py, the kit's PCells, 264 x 196 um) is clean in the kit's DRC;
its LVS waits for a schematic without ideal elements (doc/notes-core-layout.md).

![notac_core layout](doc/notac_core_layout.png)

## Set-up

The project needs the tools of this machine's image (ngspice 45 with d_cosim, Verilator, Icarus
Verilog, the IHP SG13G2 kit under $PDK_ROOT) and **signoff**, the project's sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failing item is on signoff/pending.

Run the main job, the whole channel at the typical corner with its logic (imb -50 fF), and plot
its waveform (into build/channel_tt.png; the run takes about 30 minutes, see Results):

    make channel

Pass the tests (the Python measurements, with pytest):

    make test

`make rtl-test` runs the controller's self-checking Icarus bench, `make layout` draws the core,
and `.ci/run` does all of it and then `signoff run` on signoff/notac.toml and
signoff/notac_core.toml.

## Layout of the repository

- `spice/`: one block a file (notac_tg, notac_inv, notac_lsh, notac_exc, notac_trim, notac_ota,
  notac_core, notac_sh, notac_comp, notac_channel).
- `rtl/`: notac_ctrl.sv (timing, frames, trim search) and its d_cosim wrapper.
- `benches/`: ngspice decks and their post scripts; `benches/rig.inc` and `benches/sensor.inc`
  are the channel bench and the sensor model.
- `notac/`: Python product code: held-value and offset extraction, the nonlinearity fit, the noise
  integration. `tests/`: their pytest tests and the RTL bench.
- `layout/`: notac_core.py, the drawn core from the kit's PCells.
- `tools/`: the channel plot, the crossing runs (`make crossings`) and osdiwatch.c, the diagnostic
  that traced the channel-level stops.
- `signoff/`: notac.toml (benches, cells, the project's own rows), notac_core.toml (the drawn core),
  the locked limits, and
  `pending`, the list of what is not met or not built yet.
- `doc/`: design notes (failures, causes, fixes), the review table, block notes.
