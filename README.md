# alphachop

alphachop is hard IP for a pressure-sensor chip in IHP SG13G2: a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator whose first integrator is chopped at half the sampling rate. It reads a resistive bridge at 1.024 MHz (MODE low, normal bias) or 2.048 MHz (MODE high, doubled bias) for 90 dB of dynamic range at an oversampling ratio of 256, on sg13_hv devices and cap_cmim capacitors from a 3.0 to 3.6 V supply.

```
 INP/INN --+-> [ integrator1 ]--v1--> [ integrator2 ]--v2--> [ comparator ]--D--+--> level shifters --> DOUT, DCLK (VDDL)
 VREFP/N --+   Cs1/Ci1 = 1/4         Cs2a/Ci2 = 1/2          StrongARM latch  |
           ^   chopped OTA           Cs2b/Ci2 = 1/4          + NOR SR latch   |
           +-------------------------- D (DAC of both integrators) <----------+
 IBIAS, MODE --> [ bias ] --> 5 or 10 uA to each integrator's local bias
 CLK, RST, CHOP --> [ phase_generator ] --> p1, p1d, p2, p2d, chopper states, synchronised reset
```

The OTA of integrator one is chopped at its inputs and at its core outputs, so its offset and flicker noise move to fs/2, where the loop and the decimator remove them. The sinc3 decimator and the real-number model are not built yet (see the open items below).

## Results

All figures below come from the schematic (the netlists that `make` writes from `xschem/`, with estimated wire loads). They were made in the runs named in the last column, which the closing of each CI run supersedes: the table that `signoff run` leaves in `build/signoff/modulator/spec/table.md` holds the figures of the current sources.

| Row | Limit | Figure | Run |
|---|---|---|---|
| mean_pos_tt, mean_neg_tt | +/-0.5 within 0.04 | +0.500 and -0.492 in mode 0, +0.484 and -0.492 in mode 1 (127 of the 128 negative bits were read in that run) | a `signoff sim ... modulator --corner tt` run early in this session, before the phase generator's delay stages and reset were changed; the run of the current sources was lost to memory (see the design notes) |
| mean_pos, mean_neg at ss_cold and ff_hot | +/-0.5 within 0.04 | +0.500 and -0.484 at ff_hot in both modes and at ss_cold in mode 0; ss_cold in mode 1 stalled | clean-clone CI run of commit 13c944e, at reltol 1e-3 |
| power_slow, power_fast | 1.0 mW, 1.9 mW at tt | 0.43 mW (ss_cold, mode 0), 0.53 and 1.03 mW (ff_hot at 3.6 V, modes 0 and 1); not yet measured at tt, 3.3 V, where the rows are judged | clean-clone CI run of commit 13c944e, at reltol 1e-3 |
| int1_settle_slow (mode 0) | 400 ns | 98.3 to 160.2 ns over the three corners and -40, 27, 85 C | clean-clone CI run of commit 13c944e, stopped before its end |
| int1_settle_fast (mode 1) | 200 ns | 57.4 to 110.2 ns over the same points | the same run |
| int1_pm_dm, int1_pm_cm | 55 degrees | 85.6 and 97.4 degrees at the worst points (ss_cold mode 1 at 85 C, ff_hot mode 0 at -40 C) | the same run |
| int2_pm_dm, int2_pm_cm (tt) | 55 degrees | 90.3 and 86.6 degrees at the worst points | `signoff sim ... int2_loop --corner tt` on the same integrator two |
| int1_offset (6 samples a corner and mode) | +/-250 uV | -67.7 to +25.7 uV over the samples that completed; the row stays open (see `signoff/pending`) | the clean-clone CI runs of commits 13c944e and 9e29f31, stopped before their end |
| startup (tt) | 16 cycles | 5 cycles in three of four runs; the run in mode 1 at -40 C stopped with "timestep too small", so the row stays open | `signoff sim ... startup --corner tt`, sources of this landing |
| largest abs(Vgs), abs(Vds) | none (printed) | 3.82 V (modulator bench) and 3.96 V (int1_step bench) at ff_hot, 3.6 V | the CI run of commit 13c944e |

The model, agreement, dynamic-range and decimator rows are not built yet. The stretch rows (offset within 50 uV, peak SNDR of 86 dB) gate nothing: the offset samples above reach 67.7 uV, and the model does not exist yet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | modulator supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply of DOUT and DCLK |
| INP, INN | input | VCM +/-0.5 V | differential input, full scale 1.0 V peak differential, stable to about 0.85 FS |
| VREFP, VREFN | input | 2.0 V, 1.0 V | differential reference of 1.0 V |
| VCM | input | 1.5 V | common mode of input, reference and integrator outputs |
| IBIAS | input | 10 uA into the pin | bias reference |
| CLK | input | AVDD | 1.024 MHz (MODE low) or 2.048 MHz (MODE high) |
| MODE, RST, CHOP | input | AVDD | doubled bias, reset (high), chopper enable (high) |
| DOUT, DCLK | output | VDDL | bit stream (1 for a positive decision), valid at the rising edge of DCLK |

Hold RST high for at least 8 clock cycles after power-up. The phase generator synchronises it to CLK and releases it at the start of p2, so the chopper always starts in the same state. CHOP low freezes the chopper in its straight state, for test only.

## Use

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice, Tcl and GNU make, and the sign-off command `signoff`, which judges every figure against the locked limits of the specification. Then:

| Command | What it does |
|---|---|
| `make` | netlists every schematic in `xschem/` into `build/netlist/` (simulation netlists with their wire loads) and writes the stress probes of each bench |
| `make sim` | runs the modulator bench at the typical corner in both modes and prints its figures |
| `make check` | runs `signoff run signoff/modulator.toml`, prints `signoff/pending` and runs the project's own tests; this is the command that CI runs |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending` with its reason, which is the state of this first cut.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells: integrator1, integrator2, comparator, bias, phase_generator |
| `netlist/` | the hand-written top netlist `modulator` |
| `benches/` | ngspice decks, the loop-gain bench, and the Tcl measurements that turn waveforms into figures |
| `scripts/` | the generator of each bench's stress probes (largest abs(Vgs) and abs(Vds) of every MOS device) |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the open items |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/`, and the planted fault in `tests/faults/` |
| `doc/` | the design review and the design notes |
