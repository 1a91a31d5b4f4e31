alphachop second-order delta-sigma modulator
============================================

alphachop is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator for a resistive pressure bridge, with a sinc3 decimator, in IHP SG13G2. The first integrator's OTA is chopped at half the sampling rate, so its offset and flicker noise leave the signal band, and what remains drifts by up to about 150 nV/C (see Offset and drift). You select 1.024 MHz sampling with normal bias (MODE low) or 2.048 MHz with doubled bias (MODE high). At an oversampling ratio of 256 the decimator gives 25-bit words at 4 or 8 kS/s.

The analog part runs on sg13_hv devices and cap_cmim capacitors from a 3.0 to 3.6 V supply. Its output, DOUT and DCLK, is on a 1.08 to 1.32 V logic supply and drives the decimator, which is synthesised from ``rtl/decimator.sv`` on sg13g2_stdcell.

.. code-block:: text

    INP/INN --+-> [ integrator1 ]--v1--> [ integrator2 ]--v2--> [ comparator ]--D--+--> DOUT, DCLK --> [ sinc3 / 256 ] --> WORD[24:0], STROBE
    VREFP/N --+   Cs1/Ci1 = 1/4         Cs2a/Ci2 = 1/2          latch, SR latch   |
              ^   chopped OTA           Cs2b/Ci2 = 1/4                            |
              +-------------------------- D (DAC of both integrators) <----------+

Every figure below names its source: the real-number model with parameters from block simulations (model), the transistors with integrator one's extracted layout (extracted), or the transistors from the schematics (schematic). Unless a row says otherwise, the figures come from one run, ``.ci/run`` on a clean clone of commit 16e2127, which ran every bench at the three corners of the table below in both modes. The minimum and maximum are over those corners, modes and, where a row names them, temperatures; the typical value is tt, 3.3 V, 27 C.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 54

   * - Pin
     - Direction
     - Level
     - Function
   * - AVDD, AVSS
     - supply
     - 3.0 to 3.6 V
     - modulator supply
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - logic supply of DOUT and DCLK
   * - INP, INN
     - input
     - VCM +/-0.5 V
     - differential input, full scale a sine of 1.0 V peak differential
   * - VREFP, VREFN
     - input
     - 2.0 V, 1.0 V
     - differential reference of 1.0 V
   * - VCM
     - input
     - 1.5 V
     - common mode of input, reference and integrator outputs
   * - IBIAS
     - input
     - 10 uA into the pin
     - bias reference
   * - CLK
     - input
     - AVDD
     - 1.024 MHz (MODE low) or 2.048 MHz (MODE high)
   * - MODE, RST, CHOP
     - input
     - AVDD
     - doubled bias, reset (high), chopper enable (high, low for test only)
   * - DOUT, DCLK
     - output
     - VDDL
     - bit stream (1 for a positive decision), valid at the rising edge of DCLK

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - AVDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - CLK, MODE low
     -
     - 1.024
     -
     - MHz
   * - CLK, MODE high
     -
     - 2.048
     -
     - MHz
   * - Differential input, stable
     - -0.85
     -
     - 0.85
     - V (of VREFP - VREFN = 1.0 V)

The corners of every run are tt at 3.3 V and 27 C, ss with wcs resistors, capacitors and bipolars at 3.0 V and -40 C (ss_cold), and ff with bcs at 3.6 V and 85 C (ff_hot), with VDDL at 1.2, 1.08 and 1.32 V. Benches with temperature points run each corner also at -40, 27 and 85 C. The sources feed the pins through the impedances that the application gives: 2.5 kOhm a side for the bridge, 100 Ohm for VREFP, VREFN and VCM, 10 MOhm across the IBIAS source, and 200 Ohm with 2 ns edges for CLK, MODE, RST and CHOP.

Overstress at 3.6 V. What was read: the header of the kit's hv MOS cards (``sg13g2_moshv_parm.lib``) gives a maximum drain-source voltage of 3.3 V, and the cards' safe-operating-area levels are 3.0 V for Vgs, Vgd, Vgb and Vds and 1.6 V for the drain-body and source-body junctions (VDB_MAX, VSB_MAX), checked only when a deck sets SWSOA. The kit files read here give no reason for the 3.0 V level beside the 3.3 V of the header, and none is assumed. The supply's maximum, 3.6 V, is 0.3 V over the 3.3 V rating and 0.6 V over the cards' 3.0 V level. Every device that sees the full supply has L of at least 0.6 um (NMOS) or 0.5 um (PMOS). At ff_hot and 3.6 V (``make soa``, the modulator deck's first 90 cycles, both modes) the largest figures of any accepted time point are abs(Vgs), abs(Vgd) and abs(Vgb) 3.945 V and abs(Vds) 3.783 V, and every node stays within 0.346 V of the rails, so a junction sees at most about 3.95 V of reverse bias: the 1.6 V junction levels are exceeded by up to about 2.35 V, by most devices in normal operation (Vdb warned on 232 of the 346 hv devices), and the 3.0 V levels by up to 0.95 V. At 3.3 V and tt the modulator bench's figures are in the table below. The largest excursions past a rail are on lines between blocks: D 0.35 V below AVSS and P1 0.18 V above AVDD at ff_hot. Treat the 3.6 V corner as the limit of the supply, not as a rating; the design notes (Repairs after the review of the built modulator) give the warning counts by kind and device class.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 9 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source and condition
   * - Dynamic range, mode 0
     - 94.6
     - 95.5
     - 96.6
     - dB
     - model, -60 dBFS tone, band 2 kHz
   * - Dynamic range, mode 1
     - 93.9
     - 95.1
     - 96.1
     - dB
     - model, band 4 kHz
   * - Peak SNDR, mode 0
     - 89.5
     - 90.3
     - 90.4
     - dB
     - model, -60 dBFS to 0.85 FS
   * - Peak SNDR, mode 1
     - 88.7
     - 90.0
     - 90.0
     - dB
     - model
   * - 128-bit mean, +0.5 V input
     - 0.500
     - 0.500
     - 0.500
     - 
     - extracted, after reset
   * - 128-bit mean, -0.5 V input
     - -0.500
     - -0.484
     - -0.484
     - 
     - extracted, after reset
   * - Model minus transistors, +0.5 V
     - 0.000
     - 0.000
     - 0.000
     - 
     - model and extracted, same corner
   * - Model minus transistors, -0.5 V
     - 0.000
     - 0.000
     - 0.016
     - 
     - model and extracted, same corner
   * - AVDD power, mode 0
     - 0.485
     - 0.485
     - 0.485
     - mW
     - extracted, tt, 3.3 V only
   * - AVDD power, mode 1
     - 0.930
     - 0.930
     - 0.930
     - mW
     - extracted, tt, 3.3 V only
   * - Integrator one settling to 0.1 %, mode 0
     - 115.1
     - 142.1
     - 183.0
     - ns
     - extracted, 0.5 V step, -40 to 85 C
   * - Integrator one settling to 0.1 %, mode 1
     - 68.3
     - 88.7
     - 125.3
     - ns
     - extracted, -40 to 85 C
   * - Integrator one phase margin, differential
     - 89.8
     - 94.3
     - 98.6
     - deg
     - extracted, worse chopper state
   * - Integrator one phase margin, common mode
     - 91.7
     - 95.2
     - 105.8
     - deg
     - extracted
   * - Integrator two phase margin, differential
     - 87.8
     - 88.7
     - 91.6
     - deg
     - schematic
   * - Integrator two phase margin, common mode
     - 84.5
     - 84.9
     - 86.7
     - deg
     - schematic
   * - Integrator one input offset, chopper on
     - -23.0
     - 
     - 71.8
     - uV
     - extracted, 6 mismatch samples a corner and mode
   * - Chopper break after the last p2 switch
     - 2.91
     - 4.77
     - 7.61
     - ns
     - extracted
   * - Start-up from 0 V, reset held
     - 1
     - 
     - 1
     - cycles
     - extracted, -40 and 85 C
   * - Largest abs(Vgs) while conducting
     -
     - 3.64
     - 3.95
     - V
     - extracted, modulator bench (max at ff_hot, 3.6 V)
   * - Largest abs(Vds) while conducting
     -
     - 3.46
     - 3.77
     - V
     - extracted, modulator bench (max at ff_hot, 3.6 V)

The limits of the specification are: dynamic range at least 90 dB in both modes (model, extracted parameters), 128-bit mean within 0.04 of +/-0.5 and model agreement within 0.03, settling within 200 ns (mode 1) and 400 ns (mode 0), phase margin at least 55 degrees, offset within 250 uV (stretch 50 uV), power at most 1.0 mW (mode 0) and 1.9 mW (mode 1) at tt and 3.3 V, start-up within 16 cycles, and a peak SNDR of 86 dB as a stretch row. Every row meets its limit except the offset stretch row, which five of the 36 mismatch samples miss (the worst is +71.8 uV at ff_hot in mode 1). Stretch rows gate nothing.

Offset and drift. ``make drift`` on commit 0e151a3 ran the offset bench at tt with 12 mismatch samples at -40, 27 and 85 C in each mode (extracted integrator one). The drift, each sample's least-squares slope over temperature, was -92.6 nV/C on average in mode 0 (standard deviation 54.3, worst -151.2 nV/C) and -21.6 nV/C in mode 1 (standard deviation 41.5, worst -78.0 nV/C); over -40 to 85 C the worst sample moved by 19 uV. The offset at 27 C was +16.2 uV on average in mode 0 (standard deviation 20.5, worst +62.7 uV) and +13.2 uV in mode 1 (standard deviation 20.7, worst +59.7 uV), a systematic part beside the random one. With CHOP low, the same bench gave offsets from -2,243 to +2,072 uV over 6 samples (standard deviation 1,569 uV, tt, 27 C, mode 0): chopping reduces the spread by a factor of about 76. Process and supply were held at tt and 3.3 V in these runs.

What is an estimate. ngspice has no periodic noise analysis, and its devices make no noise in a transient. The model's noise is therefore an estimate: kT/C of the sampling capacitors in both phases, plus each OTA's input-referred density from .noise with the switches in the integration phase, taken at fs/2 for the chopped integrator one and sampled over pi/2 times its loop crossing. Flicker noise of integrator one is taken as moved out of band by the chopper, and integrator two's as shaped by the first integrator. The dynamic range and SNDR figures rest on that estimate. The offset comes from six fixed-seed mismatch samples a corner and mode, not from a statistical population.

Output spectrum and SNDR
------------------------

The spectra below are the model's bit streams at tt with a -6 dBFS tone, 65,536 bits after 1,024 dropped, with a Hann window. The band edge is fs/512 (2 kHz in mode 0, 4 kHz in mode 1). The sweep gives the SNDR of the same tone from -60 dBFS to 0.85 FS, where the loop is still stable. Above about 0.85 FS the second integrator's state grows. The model was run at +0.9 FS DC only: there its states stay within its clip levels and recover within a few cycles of the input's return (second state at most 1.38 V against clip levels of about 3 V, back within 5 % of the -6 dBFS tone's own extremes after at most 9 cycles, at tt in mode 1). The model's clip levels are the states' measured extremes, not the OTAs' linear range, and its overload at -0.9 FS is not run yet. The transistors (``make overload`` on commit 2ea02b9: tt and ss_cold, both modes, 128 bits of overload from reset, then 0 V) are not symmetric: at +0.9 FS the bit mean is +0.891 and the second state (differential) stays between -0.25 and +1.44 V, each side of integrator two between 0.77 and 2.22 V; at -0.9 FS the mean is -0.875 and the second state reaches -2.45 V, each side between 0.27 and 2.74 V, so integrator two's outputs leave their linear range. In all eight runs the bit pattern was normal again from the first cycle after the input returned to 0 V.

.. image:: spectrum_mode0.png
   :alt: Output spectrum, mode 0

.. image:: spectrum_mode1.png
   :alt: Output spectrum, mode 1

.. image:: sndr_sweep.png
   :alt: SNDR against input amplitude

Integrator one
--------------

Integrator one is drawn in Magic. Its extracted netlist is what every bench simulates. The step response below is the int1_step bench at tt, mode 1, 27 C: a 0.5 V step in chopper state A, then one back in state B, each in its integration phase (shaded).

.. image:: int1_step.png
   :alt: Integrator one step response, extracted

.. image:: integrator1_layout.png
   :alt: Integrator one layout

Operation
---------

Hold RST high while the supply comes up and for at least 8 clock cycles after. While reset is asserted the chopper is held in its straight state, both integrators' feedback capacitors are shorted, their outputs are held at VCM and their common-mode feedback nodes at their references, D is held low and the comparator stays precharged. Reset asserts as soon as RST rises. Its end is taken from RST just after a falling CLK edge, so the first integration phase and the chopper's first state are the same after every reset. The first bit after reset is decided on the states after one integration with D low. DOUT carries it at the first rising DCLK edge that comes more than half a period after the release, because the edge before that still carries the bit decided during reset. CHOP low freezes the chopper in its straight state, for test only, and the offset is then no longer removed.

Decimator
---------

The decimator is a sinc3 filter by 256 on the bit clock. It takes DOUT as 0 or 1, so a constant input of all ones gives exactly 2^24, and the 25-bit unsigned word never wraps. Mid-scale (a zero input) is 2^23.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Port
     - Direction
     - Width
     - Function
   * - dclk
     - input
     - 1
     - bit clock, DCLK of the modulator (1.024 or 2.048 MHz)
   * - rst
     - input
     - 1
     - asynchronous reset, active high, clears every register
   * - dout
     - input
     - 1
     - bit stream, sampled at the rising edge of dclk
   * - word
     - output
     - 25
     - filtered value, 0 to 2^24, updated with the strobe and held for 256 bits
   * - strobe
     - output
     - 1
     - high for one dclk cycle when a new word is out, at 4 or 8 kS/s

The word that appears with a strobe covers the bits up to three dclk edges before it. The first three words after reset are still filling the filter, whose response spans 768 bits. The synthesised block, routed through the kit's stock OpenROAD flow at the fast mode's clock (488.28 ns) with a 5 % derate at the slow and fast corners, has 1,588 cells in 21,842 um2, a worst setup slack of 238.97 ns at the slow corner, a worst hold slack of 0.101 ns at the fast corner, and no routing DRC, antenna or unrouted-net violation (decimator_flow bench of the same run, 147 s of flow on 2 cores).

Sign-off
--------

``signoff run signoff/modulator.toml`` and ``signoff run signoff/integrator1.toml`` judge these figures against the locked limits. Only SIGNOFF PASS is signed off. The run named above ended with SIGNOFF PASS for both configurations, in 54 minutes on 8 cores. The datasheet, the README and the plots (``make plots`` on that run's folders) were written after that run and change no source.
