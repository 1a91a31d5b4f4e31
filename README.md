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

The OTA of integrator one is chopped at its inputs and at its core outputs, so its offset and flicker noise move to fs/2, where the loop and the decimator remove them. A real-number SystemVerilog model of the loop takes its parameters from block simulations at each corner, and a sinc3 decimator by 256 on sg13g2_stdcell turns the bit stream into 25-bit words at 4 or 8 kS/s. The user's guide with the electrical table at both speeds is [doc/datasheet.rst](doc/datasheet.rst).

Integrator one is drawn: `make` runs Magic on `layout/integrator1.tcl`, which places the kit's generated devices under the common-centroid array of Cs1 and Ci1 (below, 181.5 x 318.5 um), and `signoff/integrator1.toml` signs it off with DRC, LVS and its stability row on the extracted netlist. The design notes describe the floorplan and its figures.

![Integrator one layout](doc/integrator1_layout.png)

## Results

The figures below come from one run, `.ci/run` (the whole `make check`) on a clean clone of commit 16e2127 on 8 cores (54 minutes). Integrator one is simulated from its extracted layout in every bench that holds it (modulator, start-up, int1_step, int1_offset, int1_loop, and the model's block simulations); the other blocks from their schematics. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the minimum, typical and maximum of each figure, and `signoff run` leaves every figure of the current sources in `build/signoff/modulator/spec/table.md` and `values.csv`.

| Row | Limit | Figure | Source |
|---|---|---|---|
| model_dr | 90 dB | 93.9 to 96.6 dB over the three corners and both modes, least at ff_hot in mode 1; 95.5 and 95.1 dB at tt (met) | model, parameters from block simulations with integrator one extracted |
| model_sndr_peak (stretch) | 86 dB | 88.7 to 90.4 dB (met) | model |
| agree_pos, agree_neg | +/-0.03 | 0 at every corner and mode; +0.016 at ff_hot in mode 0 at -0.5 V, where the transistors' decision on v2 = 0 falls the other way (met) | model against extracted |
| mean_pos, mean_neg (with their typical-only twins) | +/-0.5 within 0.04 | +0.500 in all six runs; -0.484 in five, -0.500 at ff_hot in mode 0 (met) | integrator one extracted |
| power_slow, power_fast (tt, 3.3 V) | 1.0 mW, 1.9 mW | 0.485 mW and 0.930 mW (met); 0.433 and 0.831 mW at ss_cold, 3.0 V; 0.538 and 1.032 mW at ff_hot, 3.6 V | integrator one extracted |
| int1_settle_slow, int1_settle_fast | 400 ns, 200 ns | 115.1 to 183.0 ns and 68.3 to 125.3 ns over the three corners at -40, 27 and 85 C, worst at ss_cold, 85 C (met) | extracted |
| int1_chopper_break | 0 ns | 2.91 to 7.61 ns (met) | extracted |
| int1_pm_dm, int1_pm_cm | 55 degrees | 89.8 and 91.7 degrees at the worst points (met); `signoff/integrator1.toml` passes too, with DRC clean and LVS matched | extracted |
| int2_pm_dm, int2_pm_cm | 55 degrees | 87.8 and 84.5 degrees at ff_hot, mode 0, -40 C, with wire loads taken from integrator one's extraction (met) | schematic |
| int1_offset (6 mismatch samples a corner and mode) | +/-250 uV | -23.0 to +71.8 uV (met) | extracted |
| int1_offset_stretch | +/-50 uV (stretch) | missed by 5 of 36 samples, worst +71.8 uV at ff_hot in mode 1 | extracted |
| startup | 16 cycles | 1 cycle in all twelve runs, with both integrators held at their operating point in reset (met) | integrator one extracted |
| decimator_bench, decimator_reset | 0 | no failing word in Icarus or Verilator, no unknown output bit after reset (met) | RTL |
| decimator_setup, decimator_hold, decimator_route | 0 ns, 0 ns, 0 | 238.97 ns, 0.101 ns, no violation; 1,588 cells, 21,842 um2 (met) | routed block, slow and fast corners |
| largest abs(Vgs), abs(Vds) while conducting | none (printed) | 3.95 V and 3.77 V at ff_hot, 3.6 V; 3.64 V and 3.46 V at tt, 3.3 V; D, the comparator's output, 0.35 V past AVSS (see the datasheet's overstress statement and `signoff/pending`) | integrator one extracted |

The stretch rows gate nothing. The model's noise is an estimate from .noise and kT/C, because ngspice has no periodic noise analysis. The crossings of the ranges (`make crossings`, `make overload`), the safe-operating-area warnings (`make soa`) and the offset drift (`make drift`) are in the design notes, and `signoff/pending` lists what stays open: the phase generator's windows and edge speed at the outer corners, D's excursion and abs(Vds) over the supply at 3.6 V, and the blocks not drawn yet.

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

Hold RST high while the supply comes up and for at least 8 clock cycles after. While reset is asserted the chopper is held in its straight state (A), both integrators' feedback capacitors are shorted, their outputs are held at VCM and their common-mode feedback nodes at their references, D is held low and the comparator stays precharged. Reset asserts as soon as RST rises; its end is taken from RST in a window of 2 to 4 ns just after each falling CLK edge (the end of p1), so it ends before p2 starts and the chopper always starts in the same state. CHOP low freezes the chopper in its straight state, for test only.

## Use

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), xschem, Magic, ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, Tcl, GNU make and Python 3 with numpy and pytest (`make test`, and so `make check` and `.ci/run`, installs the last two with pip when they are missing), and the sign-off command `signoff`, which judges every figure against the locked limits of the specification. Then:

| Command | What it does |
|---|---|
| `make` | netlists every schematic in `xschem/` into `build/netlist/` (simulation netlists, with wire loads where the cell is not drawn), draws integrator one into `build/layout/integrator1.gds` and writes the stress probes of each bench |
| `make layout` | draws integrator one alone |
| `make sim` | runs the modulator bench at the typical corner in both modes and prints its figures |
| `make check` | runs the project's own tests (`make test`), then `signoff run signoff/modulator.toml` with `signoff run signoff/integrator1.toml` on one core beside it (its log in `build/check/`), and prints `signoff/pending`; it fails if any of them fails. This is the command that CI runs |
| `make test` | installs numpy and pytest with pip when they are missing, then runs `tclsh tests/all.tcl` and `python3 -m pytest -v tests`, and fails if either fails |
| `make crossings` | runs the comparator, bias, int1_step, int1_loop, int2_loop and phase generator benches of `benches/crossings.toml` at the crossings of the ranges (`JOBS=4`: 9 minutes on commit a587ec2, beside the overload run), with logs in `build/crossings/`; not part of CI |
| `make overload` | runs the whole modulator at +0.9 and -0.9 FS DC in both modes at tt and ss_cold (8 runs, `JOBS=4`), 128 bits of overload from reset and then 0 V, and prints both states' extremes and the cycles to a normal bit pattern, with its log in `build/crossings/`; not part of CI |
| `make soa` | runs the modulator deck's first 90 cycles (power-up, reset and both input signs) at ff_hot in both modes with the safe-operating-area warnings of the kit's MOS cards switched on, and counts them by kind, card and block (about 12 minutes on 2 cores), with its log in `build/soa/`; not part of CI |
| `make drift` | runs int1_offset at tt in both modes with 12 mismatch samples at -40, 27 and 85 C, and 6 samples with CHOP low at 27 C, and prints each sample's drift and the statistics into `build/drift/drift.txt` (about an hour on 8 cores); not part of CI |
| `make decimator` | runs the decimator's self-checking testbench in Icarus and Verilator and its reset test in Icarus (about 10 s) |
| `make flow` | takes the decimator from RTL to a routed block through the kit's stock OpenROAD flow (about 2 minutes on 2 cores), with its work in `build/decimator_flow` |
| `make plots` | draws the datasheet's plots into `doc/` (`spectrum_mode0.png`, `spectrum_mode1.png`, `sndr_sweep.png`, `int1_step.png`) from the model bench's bit streams and sweeps at tt and the int1_step record at tt, mode 1, 27 C, all left by `make check` in `build/signoff/modulator/spec/`; it installs matplotlib with pip when it is missing, and it is not part of CI |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending` with its reason; `signoff/pending` holds no row of the modulator's or integrator one's own checks (its rows are blocks not drawn yet and figures of the plan that are not rows), so both must end with SIGNOFF PASS.

### Spectrum of a bit stream

`python3 scripts/spectrum.py FILE --fs 1.024e6 --tone-bin K` prints the figures of a bit stream as `name = number` lines. The file holds one bit a line (1 for +VREF, 0 for -VREF), and lines that begin with # are skipped. After `--drop` leading bits, and cut to `--length` bits if you give it, the stream must be a power of two of at least 65,536 bits. The tone must lie exactly on a bin, and `--choose-bin HZ --length N` gives the odd bin nearest to a frequency. The band defaults to fs/512. A periodic Hann window is used, so the tone fills three bins. The three lowest bins are left out as DC.

| Figure | Meaning |
|---|---|
| signal_dbfs | power of the tone's three bins against a full-scale sine of 1.0 V peak (0.5 V^2) |
| noise_dbfs | power of the rest of the band, noise and distortion, against the same full scale |
| sndr_db | signal over that noise and distortion |
| dr_db | full-scale sine power over that noise and distortion |
| mean | mean of the +/-1 stream |

`scripts/plots.py` reads the same bit stream files and sweep files of two columns (input amplitude in dBFS, SNDR in dB). It takes the strongest bin in the band as the tone. It prints the name passed with `--run` on every plot, and writes its own name and its input files into each PNG's text chunks.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells: integrator1, integrator2, comparator, bias, phase_generator |
| `netlist/` | the hand-written top netlist `modulator` |
| `layout/` | the Magic script that draws integrator one |
| `model/` | the real-number model of the modulator |
| `rtl/` | the sinc3 decimator |
| `flow/` | the decimator's OpenROAD flow script, its configuration and constraints |
| `benches/` | ngspice decks, the loop-gain bench, the block simulations of the model (`blocks.tcl`), the model and modulator command benches, the decimator's testbenches, and the Tcl measurements that turn waveforms into figures |
| `scripts/` | the generator of each bench's stress probes (largest abs(Vgs) and abs(Vds) of every MOS device), the script that renders the layout picture (`$PYTHON_EXE scripts/render_layout.py`, after `make layout`), the spectrum of a bit stream (`spectrum.py`) and the datasheet's plots (`plots.py`) |
| `signoff/` | the sign-off configurations (the modulator, and integrator one as drawn), the copies of the locked limits, and the open items |
| `tests/` | tests of the measurement code, of the loop bench's probe finder and of the bit stream's spectrum (with an ideal second-order loop in `ideal_loop.py`), with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, the design notes, and the plots and layout picture |
