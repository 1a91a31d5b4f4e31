Design notes
============

Each design failure met while the first cut was built is kept here with its cause and its fix. Figures name the run or deck that gave them.

Phase generator
---------------

Non-overlap across temperature
   The first delay chain (inverters of L 3 um) gave p1d a lag of 4.0 ns at typical, on the edge of the 2 to 4 ns window, and only about 1 ns between the fall of p1d and the rise of p2, because the non-overlap came from the delay chain alone. The feedback to each NOR gate is now taken from a further delay stage after the delayed phase, so the non-overlap no longer rests on the p1 to p1d lag alone.

Delay stages kicked past the rails
   With long-channel inverters as delay stages, the first full benches printed a largest abs(Vds) of 4.36 V at typical (int1_step and modulator, tt). The weak long-channel nodes were kicked about 0.6 V past AVDD by the gate coupling of the stage they drive, until a junction clamped them. Each delay stage is now a short-channel inverter of 1/2.5 um (feedback stage 0.5/1.2 um) loaded by one cap_cmim unit, and the NOR gates are driven by a 2/5 um inverter. The same node now stays within 14 mV of AVDD (phase generator alone at tt, 3.3 V). In that run the non-overlap is 5.9 ns and the lag 3.0 ns at typical, 6.9 ns and 3.5 ns at ss, -40 C, and 5.0 ns and 2.5 ns at ff, 85 C. At the crossings the windows are missed: 9.3 ns and 4.7 ns at ss, 85 C, and 3.6 ns and 1.9 ns at ff, -40 C. The integrators need only the order of the edges (p1d falls before p2 rises), which holds with at least 1.7 ns to spare in every case run. A delay that tracks less with process and temperature is left for the next revision.

Chopper states
   In the first netlist the break-before-make NOR gates of the chopper took the inverted chopper states as their second input, so both states were held low at the operating point. Each NOR gate now takes the other state itself.

Reset polarity
   The two-flop reset synchroniser first drove RSTS from the wrong side of its second flop, so RSTS was low while RST was high. RSTS now comes from the inverted slave node, and it falls about 3 ns after the falling clock edge that starts p2 (typical, mode 1).

Reset at power-up
   In the first full offset runs, one mismatch sample let RSTS fall about 1 us after power-up, before the synchroniser had taken RST in, and rise again a cycle later. Both flops wake in any state, and reset was asserted only through them. RSTS is now the OR of the RST pin and the synchroniser, so reset asserts at once and still ends on the synchronised edge at the start of p2.

Benches
-------

Settling read through the switch glitch
   The first int1_step post-processing took the end value of the step at the falling edge of P2. There the top-plate switches are already turning off and v1 moves by a few millivolts, so every run read as never settled (238 ns, the whole phase, at tt in mode 1), although v1 had settled within 90 ns. The end value is now read 1 ns before P2 starts to fall (its 90 % crossing), and the start value 1 ns before P2 starts to rise. The same run then gives 75 ns.

Stalls at the default tolerance
   At reltol 1e-3 ngspice stopped many runs with "timestep too small". In the first clean-clone CI run it lost three of six modulator runs and 11 of 32 offset runs, and in the CI run of commit 8155ecc 16 of the 36 offset runs gave no value, the first of them for "timestep too small". A cap_cmim unit on each gate line of the bias cell and 1 pF on VREFP, VREFN and VCM did not cure it; the reference decoupling was taken out again and the bias decoupling stays.

   The node that ngspice names (IBIAS in the offset bench, VREFP or VCM in the modulator and start-up benches) is not where the trouble lies. ngspice names the first node, in the deck's order, that fails its convergence test, and IBIAS, VREFP and VCM are among the first nodes of their decks that no voltage source sets. In the offset run that stopped at 16.12 us (tt, mode 0, sample 1) IBIAS and every node of the bias cell were still to five digits in the last six accepted points. The stops come at regenerative events: the falling clock edge that the phase generator's flops act on, and in the start-up bench (tt, mode 1, -40 C) the comparator's latch resolving 2.82 us into the supply ramp, when D and the DAC switch gates flip. In that start-up deck, cut at 3.2 us and run with gear at reltol 1e-3, the stop came at the same time point, 2.82187 us, with gmin 1e-10, maxord 2, itl4 30 or 100, pivrel 0.1 or 0.5, and with the 55 mOhm in series with each cap_cmim raised to 1 Ohm. The deck ran through with rshunt 1e14 or 1e15, vntol 1e-5, chgtol 1e-16, trtol 1 or pivtol 1e-20, and stopped with rshunt 1e13 or 1e16 or abstol 1e-10, so such settings move the stop rather than cure it. A batch of 18 typical runs (`signoff sim` of the modulator, start-up and int1_offset benches at tt on a copy of commit 8155ecc in which only the simulator options changed: modulator in both modes, start-up at -40 and 85 C in both modes, 12 offset samples) stopped in 12 runs with the trapezoidal method at reltol 1e-3, and in 8 runs with gear, reltol 1e-3 and pivtol 1e-20. The root cause is not found.

   The same batch with gear at reltol 1e-4 and the KLU solver ran all 18 runs to their end, and every bench now runs so, the offset bench included, which no longer sets its own tolerance. That does not cure the corners: in the clean-clone CI runs of commits fcb9f1c and 9331ed6 the same five runs stopped, each in its supply ramp at -40 C: the modulator at ss_cold in mode 1 (0.46 us), offset samples 4 (mode 0) and 2 (mode 1) at ss_cold (0.45 us), and the start-up bench at ss_cold in mode 1 (3.34 us) and at ff_hot in mode 0 (2.39 us). Rerun alone from the CI decks, the modulator and start-up cases stopped at the same time points, and the offset case did not stop within 100 s of wall time, so it was not reproduced. The rows that those runs leave unmeasured stay open (see signoff/pending). On the start-up deck cut at 3.2 us KLU gave the same waveforms as Sparse (v1p within 0.8 mV during the latch's decision and within 25 uV at the end) in about 60 % of the time.

Maximum step of the offset bench
   The transient step of 10 ns is also the largest internal step. Over the first 20 us of the offset bench (tt, mode 0, sample 1, gear, reltol 1e-4, KLU) a 5 ns step moved v1 by at most 33 uV against 10 ns, about 1 uV referred to the input, while 25 ns and 50 ns moved it by 6.4 mV. The benches keep 10 ns.

Start-up read against VCM
   In the clean-clone CI run of commit fcb9f1c the start-up bench read 40 cycles, its whole window, at ff_hot in mode 0 at 85 C and in mode 1 at -40 C. The bias nodes had settled; integrator one's output common mode stayed 20.5 mV (mode 0, 85 C) and 21.1 mV (mode 1, -40 C) above VCM, against the 20 mV that the bench took as settled. The bench compared the common mode with VCM rather than with its own end value, so a static common-mode shift read as a start-up that never ends.

   The bench now reads each output common mode against its own end value (within 10 mV) and each bias leg's current against its own end value (within 2 %). An end value must also lie in an absolute band, or the circuit never started and the bench reads the whole window: each common mode within 50 mV of VCM, and each leg within 20 % of 5 uA (mode 0) or 10 uA (mode 1). The 50 mV band is more than twice the largest static shift seen (21.1 mV), and small against the swing that integrator one needs (1.0 to 2.0 V a side against about 0.6 to 2.4 V available at ss_cold), while an output stuck at a rail sits more than 1 V away. The 20 % band covers the mirrors' spread over the corners, while a leg that is off carries nothing. The common-mode errors against VCM (cm1_error_mv, cm2_error_mv) and the leg currents are printed as figures of their own. Its tests include a record whose outputs sit at a rail from the first cycle and one with a leg off, both of which must read the whole window.

Step read after the p1 switches opened
   With both chopper states stepped, the state-B step read -0.515 V against -0.500 V at tt in mode 0 (27 C). The bench took the start value 1 ns before P2 began to rise, but the p1 switches (top plates, CMFB and integrator two's sampling switches) open about 6 ns earlier and kick v1 by up to 33 mV, so the start value was read in the kick. The start value is now read 5 % of a period before P2 rises, late in the hold phase. Both steps then read 0.4999 V in size at every temperature and mode (``signoff sim`` of int1_step at tt).

Clock ahead of the supply
   With the stress probes extended to nodes past a rail, every block bench reported CLK 3.1 V above AVDD: the clock source started at 10 ns while the supply still ramped. A clock driven from the same supply can't do that, so the clock now starts once the supply is up, and every later event of a bench (reset, input steps, D) counts from the clock's start.

Memory of the modulator bench
   With every node saved, one 280-cycle modulator run at reltol 1e-4 held 3.3 to 5.3 GB, and six of them at once ran the 24 GB machine out of memory, which killed the typical run in mode 0 (the last corner runs of the first cut). The long transient now saves only the five vectors that the figures need, and the bench reruns reset and the first 16 cycles with every node saved for the stress probes, so vgs_max and vds_max cover those cycles only. The offset bench does the same over its first 12 cycles.

Run time of the long benches
   With gear at reltol 1e-4 on Sparse the whole modulator takes about 7 s a clock cycle at typical (10 cycles of mode 1 in 70 s, run alone). With KLU and eight runs sharing the machine, the 280 cycles of one modulator run took 35 minutes, an offset run of 138 cycles about 10 minutes, and the 18 typical runs of the modulator, start-up and offset benches 229 CPU minutes (the batch above).

Operating point of the switched-capacitor benches
   The first int1_step bench stopped in ngspice with "Transient op failed, timestep too small". Capacitor-only nodes and the latches of the phase generator left no operating point that gmin or source stepping could reach. Every transient bench now starts from 0 V: supplies, references, bias and inputs rise over the first 200 ns (1 us in the modulator and offset benches, which stalled on the faster rise at reltol 1e-3) while reset is held, so the operating point is the unpowered circuit.

Comparator
----------

NOR latch node above AVDD
   The series node of a NOR gate floated 0.29 V above AVDD for a whole p1 when its upper PMOS was held off, which put 3.59 V across one device at 3.3 V. The order of the two PMOS devices was swapped, and the node now rises at most 0.18 V above AVDD (tt) and 0.17 V (ff).

Kickback
   With 2 um input devices the kickback onto integrator two's outputs was 7.6 mV (tt) and 8.2 mV (ff), against 10 mV. The input devices were halved to 1 um, which gives 3.3 to 4.5 mV at a cost of about 0.5 ns of decision time.

Reset overshoot
   The latch outputs jump about 0.18 V above AVDD for under 1 ns as reset starts. Smaller reset devices did not help, so the overshoot stands and is part of the largest abs(Vds) that the benches print.

Integrator one
--------------

Loop-bench operating point
   With 1 TOhm DC paths across Ci1 the outputs of the held integrator sat at 1.11 and 1.36 V, because switch leakage swamped them. The bench-only paths are 1 GOhm.

Common-mode loop gain
   Voltage injection alone gave a common-mode crossover of 219 MHz. The source and load impedances at the CMFB node are both capacitive and of similar size, so the loop bench injects voltage and current (Tian's probe).

Cascode bias at ff, 85 C, mode 1
   The long diode that sets the NMOS cascode gate lifted the folding node to 0.71 V, so a replica cascode left saturation and M6 kept only 84 mV. The replica cascode was dropped, the diode set to L 2.4 um and the sinks widened.

Settling
   The first cut settled in 138.7 ns at tt in mode 0, with a linear time constant of 11.6 ns where about 6 ns was planned. The resistance of the switches in series with Cs1 (3.5 kOhm for the top-plate switch and 1.8 kOhm for the PMOS to VREFP) slowed the closed loop. The reference switches were widened to 30 and 8 um and the input pair to 80 um, which gives about 125 ns (tt, mode 0) and 78 ns (mode 1) against the 120 and 60 ns of the budget and the 400 and 200 ns of the specification. The top-plate switches are kept at the size that the offset budget sets, so the budget at typical is missed by 5 and 18 ns.

Common-mode shift from the CMFB switches
   The output common mode sat 30 mV above VCM from the charge of the CMFB switches. The output-side switches of Cr now use p1d and p2d, and the control-side NMOS switches are 1.2 um wide.

Offset read locked to the chopper
   With D alternating every cycle in an early offset run, D was locked to the chopper state and the offset read -114 uV. With D held low instead (first int1_offset bench), the DAC switches of the two sides, a PMOS on one and an NMOS on the other, injected unequal charge every cycle outside the chopper, and one sample read -169 uV at typical in mode 0 (the same sample read 14 uV with the new pattern, clean-clone CI run of commit 13c944e). The bench now drives D with the pattern + - - +, which has no mean, is not locked to the chopper, and cancels the DAC switches' charge over 128 cycles.

Integrator two
--------------

Folding node too low
   In the first cut the folding node sat at 0.17 V, which left the sinks 33 mV of saturation margin. The triode device at the foot of the cascode bias stack was too wide. It was cut from 4 um to 0.7 um, and the folding node now sits at 0.23 to 0.46 V over corners and modes.

DC gain at ss in mode 1
   The gain was only 64.4 dB at ss, -40 C, 3.0 V in mode 1, limited by the sinks' output resistance. The sinks went from 40/1 um to 48/2 um, and the gain is now at least 70.5 dB at the ends of the 0.8 to 2.2 V range.

Common-mode shift from the CMFB switches
   The output common mode sat 47 mV above VCM in the transient, where the operating point had predicted 2 mV below. Charge from the NMOS switches on the control plates of the CMFB was the cause. The output-plate switches now use p1d and p2d so the control side opens first, the control switches were made smaller, and half-size dummies were added. The common mode is now 5 to 18 mV above VCM.

Bias margin at ff
   The device that sets the CMFB reference had only 42 mV of saturation margin at ff in mode 1. Halving its width raised its Vgs and the margin to 63 mV.
