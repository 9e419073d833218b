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

Figures from the schematic with estimated wire loads; nothing here is from an extracted layout
yet. Unless a row says otherwise they come from the signoff run of CI on a clean clone
(`signoff run signoff/notac.toml`, 65 minutes on 8 cores); `signoff sim signoff/notac.toml BENCH
--corner C` repeats one bench, and gives the same figures. The channel-level transients still stop
now and then on 'timestep too small' at a control edge (5 of the 20 channel-level runs of that
CI run; doc/design-notes.md), so the rows with such a stop stay in signoff/pending with their
figures from the runs that reached their end. A calibrated channel run takes about 41 minutes of
CPU, against the 8 minutes wanted.

| row | limit | figure | run |
|---|---|---|---|
| span_tt | 0.97..1.03 V | 1.0022 V at imb -50 fF; imb +50 fF stops at 199.6 us of its calibrated part (open) | channel, tt |
| span | 0.90..1.10 V | 0.944 to 1.058 V in the five runs that reached their end (open for tt, +50 fF) | channel, three corners, imb +-50 fF |
| offset_cal | +-25 mV | -3.75 to +9.58 mV in the same five runs (open for tt, +50 fF) | channel, three corners, imb +-50 fF |
| offset_cal_mismatch | +-25 mV | -1.84 to +3.77 mV in five of eight runs; three stop (open) | channel, tt, 4 samples, imb +-50 fF |
| offset_pretrim (reported) | none | -124.7 to +138.2 mV; trim codes 18 to 44 | channel |
| supply_current | <= 200 uA | 96.6 uA at imb -50 fF (open for +50 fF) | channel, tt |
| gain_ratio | 1.96..2.04 | 2.0057 / 2.0044 / 2.0068 | gain, tt / slow_cold / fast_hot |
| nonlinearity | <= 0.5 %FS | 0.032 / 0.058 %FS at slow_cold / fast_hot; tt stops at 491.6 us (open) | linearity |
| pm_integrating | >= 60 deg | 83.9 / 83.0 / 84.3 deg | ota_loop, tt / slow_cold / fast_hot |
| pm_autozero | >= 60 deg | 79.0 / 77.8 / 79.8 deg | ota_loop, tt / slow_cold / fast_hot |
| noise (estimate from .noise plus kT/C) | <= 0.5 mg rms | 0.432 / 0.368 / 0.495 mg | noise, tt / slow_cold / fast_hot |
| noise_stretch | <= 0.35 mg rms | 0.432 mg (missed) | noise, tt |
| ota_dc_gain (project, F5) | >= 80 dB | 105.4 / 110.1 / 92.1 dB | ota_dc, tt / slow_cold / fast_hot |
| ota_current (project) | <= 60 uA | 58.2 / 57.2 / 59.0 uA | ota_dc, tt / slow_cold / fast_hot |
| sh_gain (project, F1) | -1.00..-0.97 | -0.992 / -0.993 / -0.992 | sh, tt / slow_cold / fast_hot |
| sensor_charge (known answer) | +-0.1 % | -0.013 % | exc, tt |
| trim_range_pos / neg | >= 60 / <= -60 fF | +134.3 / -134.3 fF at tt; +122.0 / -122.0 fF at fast_hot | trim |
| trim_half_step (F3) | -0.55..-0.45 LSB | -0.500 | trim, tt |
| lsh_delay_f4 (F4 crossing) | <= 20 ns | 3.44 ns worst of 20 samples | lsh, slow_cold at AVDD 3.6 V |

![Channel at tt, imb -50 fF, schematic](doc/channel_tt_m50.png)

The plot is the calibrated channel run at tt, imb -50 fF (a scratch run of the committed deck,
schematic, with the same figures as CI's): the six trials of the search at N = 96 (OUT and the held VOUT - VREFOUT shrink as the
code settles on 43), then frames at N = 24 at rest (-0.72 mV held at the end of the frame), at
+2.5 g (+500.1 mV) and at -2.5 g (-502.1 mV), 1.0022 V of span.

## Set-up

The project needs the tools of this machine's image (ngspice 45 with d_cosim, Verilator, Icarus
Verilog, the IHP SG13G2 kit under $PDK_ROOT) and **signoff**, the project's sign-off command.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
every failing item is on signoff/pending.

Run the main job, the whole channel at the typical corner with its logic (imb -50 fF), and plot
its waveform (into build/channel_tt.png; the run takes about 45 minutes, see Results):

    make channel

Pass the tests (the Python measurements, with pytest):

    make test

`make rtl-test` runs the controller's self-checking Icarus bench, and `.ci/run` does all of it and
then `signoff run signoff/notac.toml`.

## Layout of the repository

- `spice/`: one block a file (notac_tg, notac_inv, notac_lsh, notac_exc, notac_trim, notac_ota,
  notac_core, notac_sh, notac_comp, notac_channel).
- `rtl/`: notac_ctrl.sv (timing, frames, trim search) and its d_cosim wrapper.
- `benches/`: ngspice decks and their post scripts; `benches/rig.inc` and `benches/sensor.inc`
  are the channel bench and the sensor model.
- `notac/`: Python product code: held-value and offset extraction, the nonlinearity fit, the noise
  integration. `tests/`: their pytest tests and the RTL bench.
- `signoff/`: notac.toml (benches, cells, the project's own rows), the locked limits, and
  `pending`, the list of what is not met or not built yet.
- `doc/`: design notes (failures, causes, fixes), the review table, block notes.
