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

Integrator one is drawn: `make` runs Magic on `layout/integrator1.tcl`, which places the kit's generated devices under the common-centroid array of Cs1 and Ci1 (below, 181.5 x 316.4 um), and `signoff/integrator1.toml` signs it off with DRC, LVS and its stability row on the extracted netlist. The design notes describe the floorplan and its figures.

![Integrator one layout](doc/integrator1_layout.png)

## Results

All figures below but the last row come from the schematic (the netlists that `make` writes from `xschem/`, with estimated wire loads). They were made in the run named in the last column, a whole `make check` on a clean clone (80 minutes on 8 cores), which later CI runs supersede: the table that `signoff run` leaves in `build/signoff/modulator/spec/table.md` holds the figures of the current sources. Since integrator one is drawn, its schematic carries no wire loads. From commit e10a34a on, the modulator's configuration simulates integrator one's extracted layout instead, so the schematic rows of the table predate that change. The design notes give the settling figures of the layout.

| Row | Limit | Figure | Run |
|---|---|---|---|
| mean_pos_tt, mean_neg_tt | +/-0.5 within 0.04 | +0.484 and -0.484 in mode 0 and in mode 1 (met) | clean-clone CI run of commit fcb9f1c |
| mean_pos, mean_neg at every corner | +/-0.5 within 0.04 | +0.484 to +0.500 and -0.484 in five of six runs (met there); at ss_cold in mode 1 ngspice stopped in the supply ramp, so the rows stay open | clean-clone CI run of commit fcb9f1c |
| power_slow, power_fast (tt, 3.3 V) | 1.0 mW, 1.9 mW | 0.481 mW and 0.924 mW (met); 0.429 mW at ss_cold in mode 0, 0.534 and 1.025 mW at ff_hot, 3.6 V | clean-clone CI run of commit fcb9f1c |
| int1_settle_slow (mode 0) | 400 ns | 97.6 to 160.2 ns over the three corners and -40, 27, 85 C (met) | clean-clone CI run of commit fcb9f1c |
| int1_settle_fast (mode 1) | 200 ns | 57.4 to 109.6 ns over the same points (met) | clean-clone CI run of commit fcb9f1c |
| int1_pm_dm, int1_pm_cm | 55 degrees | 85.6 and 97.4 degrees at the worst points, ss_cold mode 1 at 85 C and ff_hot mode 0 at -40 C (met) | clean-clone CI run of commit fcb9f1c |
| int2_pm_dm, int2_pm_cm | 55 degrees | 89.4 and 85.8 degrees at the worst point, ff_hot mode 0 at -40 C (met) | clean-clone CI run of commit fcb9f1c |
| int1_offset (6 samples a corner and mode) | +/-250 uV | -10.9 to +46.0 uV at tt, -7.2 to +31.7 uV at ss_cold, -25.7 to +64.5 uV at ff_hot, over the 34 of 36 runs that ended; two ss_cold runs stopped in the supply ramp, so the row stays open | clean-clone CI run of commit fcb9f1c |
| startup | 16 cycles | 4 or 5 cycles in eight of twelve runs; 40 cycles (the whole window) at ff_hot in mode 0 at 85 C and in mode 1 at -40 C, where integrator one's output common mode sits 20.5 and 21.1 mV above VCM against the bench's 20 mV; two runs stopped in the supply ramp; the row stays open | clean-clone CI run of commit fcb9f1c |
| largest abs(Vgs), abs(Vds) | none (printed) | 3.83 V (startup bench) and 3.96 V (int1_step bench), both at ff_hot, 3.6 V | clean-clone CI run of commit fcb9f1c |
| int1_pm_dm, extracted (signoff/integrator1.toml) | 55 degrees | 89.7 degrees at the worst point, ss_cold mode 1 at 85 C, in the worse chopper state; DRC clean, LVS matched (met) | `signoff run signoff/integrator1.toml -j 2` on commit b160b0f |

The model, agreement, dynamic-range and decimator rows are not built yet. The stretch rows (offset within 50 uV, peak SNDR of 86 dB) gate nothing: the offset samples above reach 64.5 uV at ff_hot, and the model does not exist yet.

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

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, Magic, ngspice, Tcl and GNU make, and the sign-off command `signoff`, which judges every figure against the locked limits of the specification. Then:

| Command | What it does |
|---|---|
| `make` | netlists every schematic in `xschem/` into `build/netlist/` (simulation netlists, with wire loads where the cell is not drawn), draws integrator one into `build/layout/integrator1.gds` and writes the stress probes of each bench |
| `make layout` | draws integrator one alone |
| `make sim` | runs the modulator bench at the typical corner in both modes and prints its figures |
| `make check` | runs `signoff run signoff/modulator.toml` and `signoff run signoff/integrator1.toml`, prints `signoff/pending` and runs the project's own tests; this is the command that CI runs |
| `make crossings` | runs the comparator, bias, int1_step, int1_loop, int2_loop and phase generator benches of `benches/crossings.toml` at the crossings of the ranges (about 40 minutes on 2 cores), with logs in `build/crossings/`; not part of CI |
| `make overload` | runs the whole modulator at 0.9 FS DC in both modes at tt and ss_cold, with its log in `build/crossings/`; not part of CI |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending` with its reason, which is the state of this first cut.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells: integrator1, integrator2, comparator, bias, phase_generator |
| `netlist/` | the hand-written top netlist `modulator` |
| `layout/` | the Magic script that draws integrator one |
| `benches/` | ngspice decks, the loop-gain bench, and the Tcl measurements that turn waveforms into figures |
| `scripts/` | the generator of each bench's stress probes (largest abs(Vgs) and abs(Vds) of every MOS device), and the script that renders the layout picture (`$PYTHON_EXE scripts/render_layout.py`, after `make layout`) |
| `signoff/` | the sign-off configurations (the modulator, and integrator one as drawn), the copies of the locked limits, and the open items |
| `tests/` | tests of the measurement code and of the loop bench's probe finder, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design notes and the layout picture |
