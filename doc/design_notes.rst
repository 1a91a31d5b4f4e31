Design notes
============

Each design failure met while the blocks were built is kept here with its cause and its fix. Figures name the run or deck that gave them.

Phase generator
---------------

The phase generator has 72 MOS devices and four MIM units. The first cut had 166 devices, and because every bench runs the phase generator and its edges set ngspice's time step, this design drives each line from a single gate and leaves as few distinct switching instants as the timing allows. P1B is a NAND of CLK and P2D_OVER, P2 is a NOR of CLK and P1D_TAIL, and the other phase lines are inverters. A weak inverter that charges one MIM unit (P1_RAMP, P2_RAMP) sets the lag of p1d and p2d. A second ramp of the same kind, weak in one direction only (P1D_TAIL, P2D_OVER), keeps the next phase off for about 3 ns after the delayed phase has fallen, so the non-overlap is about twice the lag. Two cross-coupled AOI gates drive CHA and CHB and hold the chopper state. They flip while P1 is high, in the direction that a master latch holds, and the master is open only during p2. RSTSB is the NOR of RST and a held state that clears between the fall of p1 and the fall of p1d, so reset asserts at once and ends just after the falling clock edge, before p2 starts.

In reset and with CHOP low the master requests state A, so the chopper is in state A from the next start of p1 and stays there. After an asynchronous assertion it can therefore stay in state B for up to one period. The first state after a release is state A during the p2 of the release and state B from the next p1, at every corner and crossing run, as in the first cut at typical. The reset state is taken from RST in one window of 2 to 4 ns a period, so RST falling inside that window can leave it undecided for a moment. The first cut's synchroniser of two flip-flops gave such a case a whole period to resolve, and released reset one period later.

The phase_generator bench drives the block through 200 Ohm with 2 ns edges from a supply ramp with reset held for four cycles, and then releases reset during p1. CHOP is held low from cycle 10 to cycle 14, and a second reset is asserted and released during p2. The load of each line is the gate of every switch and logic input that the line reaches in integrator one, integrator two and the comparator, summed by device type and length, with channels held at 1.5 V, plus 50 fF of wire. The figures below come from ``signoff sim signoff/modulator.toml phase_generator`` at the three corners and with ``--at`` at the crossings, on the schematic of commit bf8ce90, mode 0. Mode 1 gave the same figures at typical. Times are taken at half the supply, and the order margin is from the later of p1d's fall and p1db's rise to the earlier of p2's rise and p2b's fall (and the same with the phases swapped).

=================  ================  ============  ============  ============  ============  =============
Run                Non-overlap (ns)  Lag (ns)      Order margin  Chopper       Slowest       Reset release
                                                   (ns)          margin (ns)   edge (ns)     (ns)
=================  ================  ============  ============  ============  ============  =============
tt                 5.67 to 6.13      2.68 to 2.94  1.71          3.74          1.37          2.55
ss_cold            6.62 to 7.00      3.08 to 3.28  2.10          4.25          1.47          2.69
ff_hot             4.92 to 5.36      2.34 to 2.59  1.42          3.34          1.30          2.44
ss, 85 C, 3.0 V    8.88 to 9.37      4.17 to 4.39  2.81          5.78          1.92          3.49
ff, -40 C, 3.6 V   3.59 to 3.97      1.71 to 1.94  1.02          2.39          0.96          1.89
ff, 85 C, 3.0 V    5.94 to 6.40      2.77 to 3.01  1.70          4.05          1.49          2.87
=================  ================  ============  ============  ============  ============  =============

The chopper margin runs from the fall of p2d to the first fall of CHA or CHB, and the release from the falling clock edge to the fall of RSTS. CHB rises 0.70 to 0.88 ns after CHA falls (and the other way round) at the three corners. The later of CHA's fall and CHAB's rise comes 0.35 to 0.46 ns before the earlier of CHB's rise and CHBB's fall. The chopper settles 2.3 to 2.5 ns after p1 rises. RSTS rises 1.44 to 1.54 ns after RST at the three corners. The table and these figures are those of the block before its non-overlap ramps were weakened (see Repairs after the review of the built modulator, Phase generator's windows), with the sign-off options (trtol 28): ``signoff sim signoff/modulator.toml phase_generator`` at tt, ss_cold and ff_hot, and ``make crossings`` for the three crossings, on commit a587ec2. At the two outer crossings the non-overlap and lag windows are missed (up to 9.37 ns and 4.39 ns at ss, 85 C, down to 3.59 ns and 1.71 ns at ff, -40 C), as they were in the first cut. The order of the edges, which is what the integrators need, holds with at least 1.02 ns in every run. The crossings keep each corner's own resistor and capacitor models (wcs at ss, bcs at ff), because ``--at`` sets only the temperature, the supply and parameters.

With this block, before its chopper's reset devices and before integrator one was drawn, int1_offset gave 8.2 uV (sample 1) and 36.0 uV (sample 2) at typical in mode 0 (``signoff sim signoff/modulator.toml int1_offset --corner tt --samples 2 --at mode=0``), and int1_step settled in 56.8 to 108.8 ns in mode 1 over the three corners and -40, 27 and 85 C, with the full 0.500 V step (``--corner tt,ss_cold,ff_hot --at mode=1``).

Reset released inside p2
   In the first version the held reset state cleared in the window from the rise of p2 to the rise of p2d. RSTS then fell 11 ns after the falling clock edge at typical, about 4 ns into p2, while Cs1 already faced the virtual ground and Ci1 was still shorted. The step bench would also have taken the following p2 as the first integration phase. The window is now from the fall of p1 to the fall of p1d, which starts with the falling clock edge and ends before p2 rises.

Lag and non-overlap at ss_cold
   With ramp devices of 0.4 um (NMOS) and 0.9 um (PMOS) the lag was 4.3 to 4.5 ns and the non-overlap 8.8 to 9.2 ns at ss, -40 C and 3.0 V, in a plain ngspice copy of the bench with the kit's ss models. The ramp devices are now 0.6 and 1.4 um, which centres both windows between ss_cold and ff_hot.

Edges at the slow crossing
   At ss, 85 C and 3.0 V, CHA and CHB rose in 2.10 ns and P2 in 2.04 ns. The AOI and NOR pull-ups and the P1D and P2D drivers were widened, and the slowest edge at that crossing is now 1.83 ns.

Stack nodes past the rails
   The largest abs(Vds) that the bench prints, 3.48 V at typical and 3.78 V at ff_hot, is on a series device of an AOI gate. Its inner node (CHA_N, RESET_HELD_N) floats for a moment and is kicked about 0.2 V below AVSS when P1 or P1B switches (CHA_N reaches -0.195 V at typical). The lines themselves stay within 12 mV of the rails and the ramps within 4 mV. The design was not changed for this.

Simulation cost
   The cost was measured with plain ngspice on copies of the decks that signoff wrote, with ``rusage all`` after the transient, gear at reltol 1e-4 on KLU, at typical in mode 0. The first cut is the block of commit a55f1db. Each pair ran side by side on the shared 8-core machine (load average about 5).

   ===========================================  ==========  ========  ========  ==========  =============
   Run                                          Block       Accepted  Rejected  Iterations  Analysis time
   ===========================================  ==========  ========  ========  ==========  =============
   phase_generator bench, 28 cycles             first cut   24,510    9,403     113,296     90.8 s
   phase_generator bench, 28 cycles             this one    15,175    4,977     64,211      25.7 s
   int1_offset, sample 1, first 24 cycles       first cut   20,393    7,797     95,339      133.0 s
   int1_offset, sample 1, first 24 cycles       this one    12,861    4,277     55,996      50.4 s
   ===========================================  ==========  ========  ========  ==========  =============

   Alone, the time points a cycle fell from 1,211 to 720 (59 %) and the time from 3.24 s to 0.92 s a cycle (28 %). In the offset bench they fell from 1,175 to 714 points (61 %) and from 5.5 s to 2.1 s a cycle (38 %). Earlier runs of the same two offset decks, each beside another run, took 112.0 s and 43.3 s.

   The aim of 40 % of the points alone is missed. A stand-in that only buffers CLK onto every line (a cost experiment, never a bench) costs 362 points a cycle in the same bench, 30 % of the first cut, for the two clock edges, the 10 ns step limit and the supply ramp. The timing needs three more distinct instants after each clock edge (the delayed phase, the other phase and its delayed phase), and here each costs about 60 points, accepted and rejected. In a trial, halving the drivers' widths saved about 12 % of the points but left edges near 2 ns at typical, so the present sizes keep every edge at or under 1.83 ns in every run above.

Device count
   The 72 devices are 42 in the gates that drive the fourteen lines (the NAND, two NOR gates, two AOI gates and nine inverters), 8 in the four ramps, 12 in the chopper's master latch and its input gate, 6 in the held reset state, and 4 that hold the chopper in reset (see the next entry). The plan's figure of about 60 is missed by 12.

Chopper gates resolving in the supply ramp
   In the clean-clone CI run of commit edc95dc (gear at reltol 5e-4 and trtol 14) the offset run at ss_cold, mode 0, sample 2 stopped with "timestep too small" 0.465 us into the supply ramp, with AVDD at 1.40 V and the bias current not yet on. In a plain ngspice copy of that deck, CHA, CHAB, CHB and CHBB were the nodes that moved fastest over the last accepted points (CHB from 0.71 to 0.80 V and CHBB from 0.63 to 0.54 V). While P1 is low the two AOI gates that drive CHA and CHB are a cross-coupled pair, and P1 stays low until the clock starts, after the ramp, so nothing set their state during power-up: the pair resolved from its balanced state as the supply passed the devices' thresholds. The master latch was already defined, because RSTSB holds its input gate in reset.

   RSTS now holds CHB low (MBR1) and cuts CHB's pull-up (MBR2, in series with MBP1), so the chopper is in state A from power-up on. That is the state that reset already set once the clock ran, so nothing changes after the first clock edge. MAR1 (held off) and MAR2 (always on) give CHA the same drain load and the same series device. These sizes were chosen with the options of commit edc95dc (reltol 5e-4, trtol 14), on that commit with only the phase generator changed. With MBR2 and MAR2 at 7 um the slowest line edge grew from 1.38 to 1.52 ns at tt (``signoff sim signoff/modulator.toml phase_generator int1_step --corner tt,ss_cold,ff_hot``), and the chopper settled 0.33 ns later; at 14 um the edge is 1.39 ns at tt and 1.48 ns at ss_cold (``signoff sim signoff/modulator.toml phase_generator --corner tt,ss_cold``), and at 21 um RSTS, which drives the four gates, released 0.07 ns later again, so they are 14 um. MBR1 and MAR1 are 0.8/0.6 um like MBN1, since MBR1 only holds CHB low once its pull-up is cut. The stopped deck, rerun with the 7 um block, ran to its end (``signoff sim signoff/modulator.toml int1_offset --corner ss_cold --at mode=0 --samples 2``: 15.6 and 39.7 uV).

First cut
~~~~~~~~~

The entries below concern the first cut, which this design replaced. Their figures are the first cut's.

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

Stalls in the supply ramp
   With the new phase generator the start-up bench still stopped with "timestep too small" at ss_cold in mode 0 and at ff_hot in mode 1, both at -40 C, 3.38 us and 2.48 us into the 10 us ramp (``signoff sim`` of the start-up bench at ss_cold and ff_hot on commit 9a0c83b). In both decks, cut just before the stop, the fastest nodes were D and DB and the DAC logic that they drive: the comparator's NOR latch was resolving from a balanced state while the supply passed 0.9 to 1.0 V, with the device currents far into weak inversion. Nothing held that latch during power-up, because the StrongARM stage is reset by P1 and the clock starts only after the ramp. The same stop came at exactly the same time point with gmin, itl4 100, cshunt 1e-15 and chgtol 1e-14, and moved or vanished with cshunt 1e-16, rshunt 1e12, abstol 1e-11 or vntol 1e-7, so those settings only perturb the step sequence around the event. A run at tt with chgtol 1e-13 and cshunt 1e-16 stopped at 16.84 us, during reset with the clock running, where the comparator's first decisions flipped D and the DAC gates.

   The comparator's output latch is now a pair of three-input NOR gates, and RST (the synchronised RSTS) holds D low and DB high. D is then defined while the supply ramps and all through reset, the latch never has to resolve from a balanced state, and the DAC switches do not move during reset. DB carries the same two devices tied off, so both outputs keep equal loads. With that change the three stopped decks (ss_cold mode 0 and ff_hot mode 1 at -40 C with the default options, tt mode 0 at -40 C with chgtol and cshunt) ran to their ends. An NMOS from D to ground gated by RSTS, tried first as a diagnostic, gave the same result.

Comparator deciding on a shorted input during reset
   With chgtol 1e-13, a short batch of 42 runs (the start-up bench at the three corners, both modes and both temperatures, and the first 40 cycles of the modulator and offset benches, ``signoff sim`` of a copy of commit 3fdd459 with shortened decks) stopped twice, both in the start-up bench with reset held and the clock running (tt, mode 1, 85 C at 11.48 us and ss_cold, mode 0, -40 C at 20.75 us). At the stop both outputs of the StrongARM stage were falling at the same rate: integrator two's outputs are shorted in reset, so the latch was resolving a zero input, a metastable decision, every cycle of reset. The latch now runs from CK, the NOR of P1B and RST, so it stays precharged while reset is asserted, and D is held low by RST as above. The stopped deck then ran to its end. The same batch with the default chgtol ran all 42 runs to their ends, before this change as after.

Maximum step of the offset bench
   The transient step of 10 ns is also the largest internal step. Over the first 20 us of the offset bench (tt, mode 0, sample 1, gear, reltol 1e-4, KLU) a 5 ns step moved v1 by at most 33 uV against 10 ns, about 1 uV referred to the input, while 25 ns and 50 ns moved it by 6.4 mV. The benches keep 10 ns.

Start-up read against VCM
   In the clean-clone CI run of commit fcb9f1c the start-up bench read 40 cycles, its whole window, at ff_hot in mode 0 at 85 C and in mode 1 at -40 C. The bias nodes had settled; integrator one's output common mode stayed 20.5 mV (mode 0, 85 C) and 21.1 mV (mode 1, -40 C) above VCM, against the 20 mV that the bench took as settled. The bench compared the common mode with VCM rather than with its own end value, so a static common-mode shift read as a start-up that never ends.

   The bench now reads each output common mode against its own end value (within 10 mV) and each bias leg's current against its own end value (within 2 %). An end value must also lie in an absolute band, or the circuit never started and the bench reads the whole window: each common mode within 50 mV of VCM, and each leg within 20 % of 5 uA (mode 0) or 10 uA (mode 1). The 50 mV band is more than twice the largest static shift seen (21.1 mV), and small against the swing that integrator one needs (1.0 to 2.0 V a side against about 0.6 to 2.4 V available at ss_cold), while an output stuck at a rail sits more than 1 V away. The 20 % band covers the mirrors' spread over the corners, while a leg that is off carries nothing. The common-mode errors against VCM (cm1_error_mv, cm2_error_mv) and the leg currents are printed as figures of their own. Its tests include a record whose outputs sit at a rail from the first cycle and one with a leg off, both of which must read the whole window.

Step read after the p1 switches opened
   With both chopper states stepped, the state-B step read -0.515 V against -0.500 V at tt in mode 0 (27 C). The bench took the start value 1 ns before P2 began to rise, but the p1 switches (top plates, CMFB and integrator two's sampling switches) open about 6 ns earlier and kick v1 by up to 33 mV, so the start value was read in the kick. The start value is now read 5 % of a period before P2 rises, late in the hold phase. Both steps then read 0.4999 V in size at every temperature and mode (``signoff sim`` of int1_step at tt).

Clock ahead of the supply
   With the stress probes extended to nodes past a rail, every block bench reported CLK 3.1 V above AVDD: the clock source started at 10 ns while the supply still ramped. A clock driven from the same supply can't do that, so the clock now starts once the supply is up, and every later event of a bench (reset, input steps, D) counts from the clock's start.

   That change missed three decks that sign-off does not judge: the phase generator's bench (written beside the change), the comparator's and the overload deck, which had been copied from the modulator deck before it and had not followed it. The option batch at tt showed CLK 3.26 V past a rail in the phase generator's bench, and the crossings showed it in the comparator's (3.10 V) and overload (2.96 to 3.26 V) benches. All three now start the clock after the supply ramp, and the overload deck is again the modulator deck with only the input, the saved vectors and its stress probes changed. Their figures in this file are from the corrected decks.

Crossing configuration behind the sign-off one
   ``benches/crossings.toml`` still named integrator one's and integrator two's probe devices by instance name after the loop bench had moved to devices by model and nets, so every crossing loop run failed with "device 'xm0:p' is not TYPE:NET:GATE:NET" (the crossing run made before commit edc95dc, on the sources of commit d461e8f). Its loop commands now carry the same device lists as ``signoff/modulator.toml``; the two configurations cannot share them, because an included file would bring the other's corners, options and rows with it.

Memory of the modulator bench
   With every node saved, one 280-cycle modulator run at reltol 1e-4 held 3.3 to 5.3 GB, and six of them at once ran the 24 GB machine out of memory, which killed the typical run in mode 0 (the last corner runs of the first cut). The long transient now saves only the five vectors that the figures need, and the bench reruns reset and the first 16 cycles with every node saved for the stress probes, so vgs_max and vds_max cover those cycles only. The offset bench does the same over its first 12 cycles.

Run time of the long benches
   With gear at reltol 1e-4 on Sparse the whole modulator takes about 7 s a clock cycle at typical (10 cycles of mode 1 in 70 s, run alone). With KLU and eight runs sharing the machine, the 280 cycles of one modulator run took 35 minutes, an offset run of 138 cycles about 10 minutes, and the 18 typical runs of the modulator, start-up and offset benches 229 CPU minutes (the batch above).

Cost of the benches after the new phase generator
   Every figure here is from ``rusage all`` after the transient, at tt in mode 0, with other runs sharing the 8-core machine, so the seconds are those of a loaded machine as in CI. Points are accepted and rejected time points a clock cycle.

   =====================================================  ===================  ============  ==========
   Run                                                    Points a cycle       Seconds a     Run
                                                          (acc. + rej.)        cycle
   =====================================================  ===================  ============  ==========
   offset bench, first cut (24 cycles)                    848 + 324            7.4           earlier measurement
   offset, new phase generator, integrator two as load    559 + 183            3.9           9a0c83b
   offset, the same with integrator one extracted         567 + 191            3.9           e10a34a
   offset, extracted, chgtol 1e-13                        325 + 93             2.3           e10a34a
   modulator, extracted, comparator reset                 640 + 221            5.6           0dd2864
   modulator, the same with chgtol 1e-13                  351 + 99             3.2           0dd2864
   offset, extracted, sign-off options of that time       530 + 171            4.25          1326ff3
   offset, extracted, reltol 5e-4 and trtol 14            267 + 64             2.20          1326ff3
   modulator, extracted, sign-off options of that time    618 + 211            5.68          1326ff3
   modulator, extracted, trtol 28                         394 + 125            3.00          1326ff3
   =====================================================  ===================  ============  ==========

   The first cut's offset run is the 24-cycle measurement with the first-cut block; the others ran their whole 138 (offset) or 280 (modulator) cycles. In the offset bench the points gather in the 20 ns after each clock edge, about 230 each, where the phase lines, the chopper lines and the DAC logic of both integrators switch one after the other at steps of 30 to 100 ps. Only about 85 points a cycle are set by the 10 ns step limit. The four rows of commit 1326ff3 come from the comparison of options below (tt, mode 0, sample 1 for the offset bench); the sign-off options of that time were gear at reltol 1e-4 and trtol 7 on KLU.

Simulator options compared
   Each option was run on every bench at tt against the same commit without it. chgtol 1e-13 and cshunt 1e-16 together (commit 9a0c83b): int1_step settling within 0.9 ns and the chopper margin within 0.04 ns, int1_loop and int2_loop margins within 0.1 degrees, the start-up figures within 0.3 mV, the offset samples +1.3 and +0.6 uV (10.6 and 36.9 uV against 9.3 and 36.2 uV, schematic), the modulator's means moved by one bit of 128 (0.500 against 0.484) at equal power, and one start-up run stopped with "timestep too small". chgtol 1e-13 alone (commit 0dd2864): int1_step within 0.8 ns, the loops equal, the start-up figures within 0.3 mV, the modulator's means equal in mode 0 and one bit apart in mode 1, power equal to four digits, time 0.46 to 0.58 of the default; one start-up run (tt, mode 1, -40 C) stopped at 6.02 us, in the supply ramp while integrator one's folding nodes moved. chgtol 1e-12 (commit e10a34a) cut the time to 0.41 of the default and stopped one of two offset runs and one start-up run. With the comparator's reset in place, a batch of 42 short runs (start-up at every corner, the first 40 cycles of the modulator and offset benches) ran to its end with the default options, and stopped twice with chgtol 1e-13 until the comparator also stopped deciding in reset (see above). A last batch with chgtol 1e-13 ran the whole offset and modulator benches at every corner (commit 99df0c5), the two benches that hold most of CI's time: the six modulator runs and 23 offset runs ended, the offset run at ss_cold, mode 1, sample 1 stopped at 62 us, in normal operation, and the batch was stopped there. So every option that loosens the step control also lets some run stop, at a place that moves with any change of the circuit, and every bench keeps the default chgtol.

   The step control was then loosened through reltol and trtol instead of chgtol. A first sweep ran the first 24 cycles of the offset deck (tt, mode 0, sample 1, plain ngspice on a copy of the deck that signoff wrote, six runs side by side) and compared v1 with the run at the default, every four cycles so that the D pattern and the chopper cancel. Against 58,491 iterations at reltol 1e-4 and trtol 7, the iterations and the error of v1's drift referred to the input were:

   ==============================  ==========  ====================
   Options                         Iterations  Drift error, input
   ==============================  ==========  ====================
   reltol 2e-4                     0.82        not read
   trtol 14                        0.83        not read
   reltol 2e-4, trtol 14           0.66        -1.6 uV
   reltol 2e-4, trtol 20           0.60        +2.8 uV
   reltol 5e-4                     0.60        -14.4 uV
   reltol 5e-4, trtol 14           0.49        -3.5 uV
   reltol 1e-3                     0.48        -3.0 uV
   reltol 1e-3, trtol 14           0.39        +19.0 uV
   vntol 1e-5                      1.00        v1p within 2 uV
   ==============================  ==========  ====================

   The error does not fall steadily with the tolerances, so each figure is one draw of the step sequence rather than a trend. Merging the extracted netlist's parallel fingers into one device each (120 devices to 81, with their junction areas averaged) saved under 4 % of the time and moved v1p by up to 3 mV, so the extracted netlist stays as Magic writes it. reltol 5e-4 with trtol 14 costs what reltol 1e-3 does and keeps reltol five times below the setting that stalled, so it was run on every bench at tt (``signoff sim signoff/modulator.toml`` of all seven benches with ``--corner tt --samples 2``, on commit 1326ff3 with the old options on five cores and a copy with the new ones on three, side by side):

   ===================  =========================================  ==========================================
   Bench                Figures, new options against old            Time, new against old
   ===================  =========================================  ==========================================
   modulator            means equal in both modes (+0.500 and       786 against 1,590 s (mode 0), 710 against
                        -0.484); power 0.47683 against 0.47675 mW   1,532 s (mode 1)
                        and 0.91456 against 0.91441 mW
   int1_offset          -2.19, +0.24, +0.95 and -0.05 uV on the     238 to 303 s against 578 to 603 s
                        four samples (40.8, 66.6, 60.5, 58.0 uV)
   int1_step            settling within 0.84 ns (77.98 against      35 to 36 s against 44 to 49 s
                        78.82 ns, mode 1, -40 C), the others
                        within 0.15 ns; chopper margin +0.01 to
                        +0.03 ns
   startup              ready cycles equal (5 and 6), common-mode   96 to 120 s against 195 to 241 s
                        errors within 0.21 mV, legs equal to six
                        digits
   both loop benches    margins within 0.0004 degrees              equal
   phase_generator      every time within 0.08 ns (edges 1.37       equal
                        against 1.30 ns)
   ===================  =========================================  ==========================================

   Over the whole batch the analysis time fell to 0.486 of the old and the iterations to 0.482. The clean-clone CI run of commit edc95dc, with these options on every bench, took 32 minutes (1,919 s), and two of its runs stopped with "timestep too small": the offset run at ss_cold, mode 0, sample 2 in the supply ramp, where the chopper's gates were resolving (cured in the phase generator, see there), and the modulator at ss_cold in mode 1 at 1.786 us, during reset. At that stop integrator one's folding node FOLDA was falling at 0.06 V/ns from 1.46 V, 25 ns after the start of p2 had thrown Cs1's top plates (TOPP, TOPN) 0.6 V each way (Ci1 is shorted in reset, so the charge of Cs1 lands on the output and the amplifier slews). With reltol 2e-4 and trtol 14 the same deck stopped earlier, at 0.915 us, where FOLDA fell from 1.75 to 0.44 V within three points while the bias current came on in the supply ramp; the amplifier's tail swings from 0.77 to 2.26 V there, and both folding nodes rise to 2.3 V before the common-mode loop catches them. Plain ngspice copies of the two stopped decks, run to 3 us, gave:

   ===============================  ======================  ======================
   Options                          Offset, ss_cold, mode   Modulator, ss_cold,
                                    0, sample 2             mode 1
   ===============================  ======================  ======================
   reltol 1e-4, trtol 7             runs                    runs
   reltol 1e-4, trtol 28            runs                    runs
   reltol 1e-4, trtol 50            runs                    stops at 0.914 us
   reltol 1e-4, trtol 100           runs                    stops at 2.273 us
   reltol 2e-4, trtol 14            runs                    stops at 0.915 us
   reltol 5e-4, trtol 14            stops at 0.465 us       stops at 1.786 us
   reltol 5e-4, trtol 14, itl4 30   stops at 0.465 us       stops at 1.786 us
   reltol 1e-3, trtol 7             runs                    runs
   reltol 5e-4, trtol 14, new       runs
   phase generator
   ===============================  ======================  ======================

   A stop is thus one draw of the step sequence near a fast event, and no setting is shown safe by two decks. The setting that keeps Newton's tolerance where every earlier CI run ended (reltol 1e-4) and loosens only the truncation error, trtol 28, ran both decks and cut the 24-cycle offset run to 0.67 of the iterations with a drift error of -2.1 uV referred to the input. It was run on every bench at tt against the old options (``signoff sim`` of the modulator, startup, int1_step, phase_generator, int1_loop and int2_loop benches at tt on commit 1326ff3 with only the options changed, five cores, beside other runs):

   ===================  ==============================================  ==========================================
   Bench                Figures, trtol 28 against trtol 7                Time, trtol 28 against trtol 7
   ===================  ==============================================  ==========================================
   modulator            means equal in both modes (+0.500 and -0.484);  841 against 1,590 s (mode 0), 805 against
                        power within 0.00001 mW                          1,532 s (mode 1); 0.66 of the iterations
   startup              ready cycles equal, common-mode errors within    108 to 123 s against 195 to 241 s
                        0.11 mV
   int1_step            settling within 0.6 ns, chopper margin within    22 to 35 s against 39 to 49 s
                        0.01 ns
   both loop benches    margins equal to the printed digits             equal
   phase_generator      every time within 0.01 ns (plain ngspice copy    21.3 against 27.1 s
                        of the deck at tt, new phase generator)
   ===================  ==============================================  ==========================================

   So the configuration's options are gear at reltol 1e-4 and trtol 28 on KLU, in both configurations and in the crossings. The offset bench alone adds its own ``.option reltol=5e-4 trtol=14``: its 36 runs hold most of the time, it has no comparator and no loop, and the only stop it showed with those options came from the phase generator's power-up, now cured. Against the options of every earlier CI run it moved the offsets at tt by -2.2 to +1.0 uV (table above).

CI wall time
   The first cut's landing took 109 minutes (6,527 s). The landing of commit d461e8f, with the new phase generator, integrator one extracted, integrator two as its load and the options of that time (gear, reltol 1e-4, trtol 7, KLU), took 74 minutes (4,421 s), 4,229 s of it in the modulator configuration's rows. Before the last run its time was estimated from the runs of the option batches as the larger of the longest run (about 850 s, a modulator run) and the sum of all runs over 8 cores (about 1,700 s), plus the fault phase and the integrator1 configuration (about 3 minutes together): about 35 to 37 minutes. The clean-clone run of ``.ci/run`` on commit a587ec2 (trtol 28, the offset bench at reltol 5e-4 and trtol 14) took 32 minutes (1,925 s) on this 8-core machine, with no run stopped: the integrator1 configuration about 1.5 minutes, the modulator's rows 1,778 s and its fault 54 s. From ``rusage all`` in that run (the seconds of a machine loaded with eight runs):

   ==================  ====  ===========  ===================  ============
   Bench               Runs  Seconds,     Points a cycle       Seconds a
                             sum (range)  (acc. + rej.)        cycle
   ==================  ====  ===========  ===================  ============
   modulator           6     4,517        370 + 124            2.69
                             (692-815)
   int1_offset         36    7,044        242 + 63             1.42
                             (171-224)
   startup             12    1,192        not read             not read
                             (92-107)
   int1_step           18    502          not read             not read
                             (21-32)
   ==================  ====  ===========  ===================  ============

   The sum, 13,255 s, is 1,657 s over 8 cores, and the longest run is 815 s, so a machine with half the cores would take about an hour. Before and after for the two figures that the work on cost followed: the offset bench went from 848 + 324 points and 7.4 s a cycle (first cut, 24 cycles at tt) to 242 + 63 points and 1.42 s a cycle; the phase generator alone went from 875 + 336 points and 3.24 s a cycle (first cut, 28 cycles at tt) to 363 + 106 points and 0.76 s a cycle (the present block at trtol 28, a plain ngspice copy of the bench at tt, mode 0, beside five other runs; 552 + 179 points and 0.97 s a cycle at trtol 7 in the same conditions).

CI wall time with the model and the decimator
   The clean-clone run of ``.ci/run`` on commit 3e2c2f9, the first with the model, the agreement and the decimator, took 59 minutes (3,524 s) on 8 cores and passed: tests about 1 minute, the integrator1 configuration about 1.5 minutes, the modulator's rows 2,731 s and its three faults 706 s. The modulator bench's runs now take 1,073 to 1,244 s each (the transistor deck and the quick block simulations), against 692 to 815 s before, well under the bench's 60 minutes with a third to spare. The model bench's six runs took 215 to 248 s each, the decimator's bench 11 s and its flow 150 s. The fault on integrator two's DAC reruns the model bench at all six corners and modes, and with the other two faults it takes 12 minutes after the rows. Read from the run folders' file times, the rows' runs add up to 20,987 s: int1_offset 9,759 (36 runs), modulator 6,982 (6), startup 1,823 (12), model 1,364 (6), int1_step 673 (18), int1_loop 174, decimator_flow 150, int2_loop 51, decimator_tb 11. That is 44 minutes over 8 cores, and with the faults, the integrator1 configuration and the tests the estimate is about 51 minutes, against the 59 measured. The run is within the 60 minutes that the work allows but over the 45 minutes aimed at. The levers, not yet taken: the modulator bench's quick set repeats the 34-cycle weights transient that the model bench also runs (benches share no results), the comparator's ramp (54 cycles, 50 s) can be shortened at the same resolution, and the offset bench remains the largest sum (36 runs, about 7,000 s).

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

Series node of the DAC gate below AVSS
   Each PMOS DAC switch to VREFP is driven by a NAND of P2D and D (or DB), whose two NMOS devices in series share a node (NAND_POS_MID, NAND_NEG_MID). In the modulator bench with integrator one extracted that node falls about 0.74 V below AVSS, where its junction clamps it (``rail_excess_v`` 0.729 to 0.741 V in all six runs of the clean-clone CI run of commit a587ec2; in a plain ngspice copy of the tt, mode 0 deck, NAND_POS_MID crossed -0.5 V at 12.74 us, after reset). The upper NMOS then has 0.7 V of gate drive against its kicked source and about 4.0 V across it: the largest abs(Vds) of the modulator bench is 4.02 V at tt, 3.3 V and 4.32 V at ff_hot, 3.6 V, against 3.6 V elsewhere. The node is left floating at 0 V whenever P2D is low, and the likely cause is the lower device's channel charge when D falls; that mechanism was not simulated apart. (Repaired since with keepers; see Repairs after the review of the built modulator.) In int1_step, where D comes from a source through 200 Ohm, the same node goes 0.31 V past a rail. No limit covers it (the plan has each bench print its largest abs(Vgs) and abs(Vds), and the datasheet state the overstress), and the design was not changed in this revision. The fix to try first is the order of the stack, with the slower P2D edge at the bottom, or a small capacitance on the series node.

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

Crossings
---------

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the crossings of the supply, temperature and process ranges. The corners and rows are in `benches/crossings.toml`, which lies outside `signoff/`, so CI never runs it. You run the block benches with `make crossings` and the whole modulator at 0.9 FS with `make overload`. Their logs go to `build/crossings/`.

============ ======= ======================== ====== =========== ======
Corner       Devices Resistors and capacitors AVDD   Temperature VDDL
============ ======= ======================== ====== =========== ======
ss_hot       ss      wcs                      3.0 V  85 C        1.08 V
ff_cold      ff      bcs                      3.6 V  -40 C       1.32 V
ff_hot_low   ff      bcs                      3.0 V  85 C        1.08 V
ff_wcs       ff      wcs                      3.6 V  85 C        1.32 V
ss_bcs       ss      bcs                      3.0 V  -40 C       1.08 V
============ ======= ======================== ====== =========== ======

Note that ss_hot and ff_cold are also points of the sign-off configuration's temperature sweep (ss_cold at 85 C and ff_hot at -40 C), so the integrator figures there repeat those of CI. Every bench runs in both modes. The runs have no mismatch.

Comparator bench
   The comparator is clocked by the phase generator, and its inputs come from a differential source through 12.4 kOhm (mode 0) or 7.5 kOhm (mode 1) and 0.65 pF a side, which stand for integrator two's output in p1. An AC run of integrator two held in p1 with its bias (the loop bench's netlist with its 1 GOhm DC paths, tt, 27 C) gave an output impedance that is flat at those resistances up to a few MHz, the 1/(gm β) of its closed loop, and 0.6 to 0.7 pF above 50 MHz, which is Cc and Cr with Ci2 in series with the virtual ground. D and DB carry the 50 fF wire of the top netlist and the gates of both integrators' DAC logic. DOUT and DCLK each drive one sg13g2_inv_1 on VDDL and 20 fF.

   The bench makes 16 decisions at +/-1 mV and +/-1.4 V, alternating so that the latch changes state each time, then ramps the input from -25 to +25 mV and back, in 1 mV steps between -5.5 and +5.5 mV. The offset is the mean of the rising and falling thresholds, each taken half-way between the inputs on either side of the change, so it is resolved to 0.5 mV. Without mismatch it is the systematic offset only. The decision time runs from the rise of p1 to the later of D and DB crossing AVDD/2. The kickback is the largest difference between an input and its source over a window from 0.1 period before p1 rises to 0.6 period after, clear of the input's steps.

Bias bench
   The bias cell feeds both integrators, instantiated whole and held in reset in p1 through 200 Ohm lines. Only the diode-connected devices of each local bias stack carry the legs' current, so the held phase sets no current. The bench ramps the supply from 0 V and reads each leg at its cascode (ids of XMC1 to XMC4) over the last of 10 us, and the saturation margin (Vds - Vdsat) of the cascodes and mirrors that carry current at the end, the second mirror only in mode 1. In every run the legs' averages over 7 to 8 us and over 9 to 10 us agree to the printed digits (drift_na = 0), so the legs have settled.

Results
   The block benches ran with ``make crossings JOBS=4`` on commit a587ec2 (9 minutes beside the overload run), and the comparator bench again on commit 0d04bb4, whose deck starts the clock after the supply ramp (``signoff sim benches/crossings.toml comparator --corner tt,ss_hot,ff_cold,ff_hot_low,ff_wcs,ss_bcs -j 3``). Every bench used the sign-off options (gear, reltol 1e-4, trtol 28, KLU). The phase generator's figures at ss_cold and ff_hot come from ``signoff sim signoff/modulator.toml phase_generator --corner ss_cold,ff_hot`` on the same sources. Each figure is the worse of the two modes. No run of the block benches stopped.

   ============ ========== =========== ========== ========= ============ ==================
   Corner       Decision   Kickback    Kickback,  DOUT edge Wrong sign   Largest abs(Vgs),
                at 1 mV    (one side)  differ.              (pos., neg.) abs(Vds)
   ============ ========== =========== ========== ========= ============ ==================
   Budget       50 ns      10 mV                  20 ns     0, 0
   tt           2.38 ns    6.57 mV     5.10 mV    0.75 ns   0, 0         3.50 V, 3.42 V
   ss_hot       3.13 ns    5.93 mV     4.63 mV    1.11 ns   0, 0         3.18 V, 3.09 V
   ff_cold      1.74 ns    7.29 mV     5.59 mV    0.53 ns   0, 0         3.83 V, 3.76 V
   ff_hot_low   2.56 ns    6.82 mV     5.02 mV    0.86 ns   0, 0         3.18 V, 3.06 V
   ff_wcs       2.54 ns    7.16 mV     5.20 mV    0.83 ns   0, 0         3.82 V, 3.69 V
   ss_bcs       2.21 ns    6.05 mV     4.95 mV    0.80 ns   0, 0         3.19 V, 3.14 V
   ============ ========== =========== ========== ========= ============ ==================

   Every comparator budget is met at every crossing. Both ramp thresholds lie between the decisions at -0.5 and +0.5 mV in every run, so the offset reads 0 within its 0.5 mV resolution against the budget of 20 mV. Before its clock started after the supply ramp, the bench printed CLK 3.1 V past AVDD; once it did, the VDDL node read 1.2 V past a rail, because the bench's constant vector of the logic level was named vddl and hid the node from the stress probes; that vector is now logic_level. The largest node excursion is now 0.24 V (ss_bcs).

   ============ ================ ================= ====================
   Corner       Legs, mode 0     Legs, mode 1      Saturation margin,
                                                   mode 0 and mode 1
   ============ ================ ================= ====================
   tt           5.028 to 5.029   9.989 to 9.992    461 and 340 mV
   ss_hot       5.009 to 5.010   9.942 to 9.948    434 and 113 mV
   ff_cold      5.046 to 5.047   10.030 to 10.032  484 and 382 mV
   ff_hot_low   5.016 to 5.017   9.944 to 9.949    348 and 215 mV
   ff_wcs       5.046 to 5.047   10.007 to 10.010  351 and 220 mV
   ss_bcs       5.008 to 5.009   9.957 to 9.960    487 and 222 mV
   ============ ================ ================= ====================

   The legs are in uA and settled (drift_na = 0 in every run). `benches/crossings.toml` holds them to +/-10 % of 5 and 10 uA, which every run meets.

   ============ ========================= ===================================== =====================================
   Corner       int1_step settle_ns,      int1_loop pm_dm_deg and pm_cm_deg,    int2_loop pm_dm_deg and pm_cm_deg,
                mode 0 and mode 1         mode 0 and mode 1                     mode 0 and mode 1
   ============ ========================= ===================================== =====================================
   Limit        400 and 200 ns            55 degrees                            55 degrees
   ss_hot       181.9 and 124.0           98.9, 102.0 and 89.7, 106.2           92.2, 89.0 and 94.7, 90.7
   ff_cold      114.5 and 67.3            90.5, 91.8 and 92.6, 94.1             89.5, 85.8 and 90.4, 86.2
   ff_hot_low   140.2 and 90.1            94.4, 95.9 and 93.6, 99.5             90.6, 87.0 and 92.1, 87.9
   ff_wcs       156.4 and 95.9            94.5, 95.2 and 97.3, 98.8             90.4, 87.1 and 91.7, 87.9
   ss_bcs       127.7 and 81.5            94.3, 96.0 and 92.4, 99.9             91.5, 87.3 and 93.6, 88.5
   ============ ========================= ===================================== =====================================

   Integrator one is extracted in int1_step and int1_loop. Every integrator row is met at every crossing.

   ================= ================ ============ ============ ============ ============ =============
   Run               Non-overlap (ns) Lag (ns)     Order margin Chopper      Slowest      Reset release
                                                   (ns)         margin (ns)  edge (ns)    (ns)
   ================= ================ ============ ============ ============ ============ =============
   Budget            4 to 8           2 to 4       0            0            2
   tt                5.67 to 6.13     2.68 to 2.94 1.71         3.74         1.37         2.55
   ss_cold           6.62 to 7.00     3.08 to 3.28 2.10         4.25         1.47         2.69
   ff_hot            4.92 to 5.36     2.34 to 2.59 1.42         3.34         1.30         2.44
   ss_hot            8.88 to 9.37     4.17 to 4.39 2.81         5.78         1.92         3.49
   ff_cold           3.59 to 3.97     1.71 to 1.94 1.02         2.39         0.96         1.89
   ff_hot_low        5.94 to 6.40     2.77 to 3.01 1.70         4.05         1.49         2.87
   ff_wcs            5.54 to 6.05     2.67 to 2.98 1.69         3.64         1.44         2.44
   ss_bcs            5.83 to 6.19     2.68 to 2.86 1.75         3.86         1.47         2.69
   ================= ================ ============ ============ ============ ============ =============

   The phase generator misses its non-overlap and lag windows at ss_hot and ff_cold, as before, and keeps the order of the edges with at least 1.02 ns. Its slowest edge at ss_hot rose from 1.83 to 1.92 ns with the chopper's reset devices, within the 2 ns budget.

Overload at 0.9 FS
   ``make overload JOBS=4`` on commit 0d04bb4 ran the whole modulator at +0.9 and -0.9 V (0.9 FS DC) at tt and ss_cold in both modes. At tt in both modes and at ss_cold in mode 0 the bit means were +0.891 and -0.875 (ideal +0.9 and -0.9), and integrator two's differential output reached -2.50 and +1.47 V, each side between 0.23 and 2.81 V, so integrator two clips at this input, as expected beyond the 0.85 FS of stable range. The run at ss_cold in mode 1 stopped with "timestep too small" 0.915 us into the supply ramp, where integrator one's folding node FOLDA falls from about 1.7 V as the bias current comes on (the same event as the stops described under Simulator options compared). So the sign-off options still stop on a deck of this kind, and CI's modulator run at ss_cold in mode 1 ran through on the draw of its own step sequence. A cure at the cause would keep integrator one's CMFB sinks conducting while the supply and bias come up (the folding nodes rise to 2.3 V because the sinks are still off when the tail current arrives); it changes the drawn cell and was left for the next revision (made since; see Repairs after the review of the built modulator). An earlier overload run, on a deck whose clock still started before the supply, ran all four runs (bit means +0.891 and -0.875 at every one).

Bias cascode out of saturation at ss, 85 C, mode 1
   In the table above the cascode of leg 1b (XMC2 of the bias cell, into integrator one's IBB diode) was 101 mV out of saturation at ss_hot in mode 1, and kept only 50 mV at ss_cold in mode 1, a corner of CI. Integrator one's IBB diode takes 1.86 V at 10 uA there, and the cascode gate sat on IBIAS, two diodes of equal density above ground, while the mirrors below the cascodes had about 0.5 V of margin to spare. The cascode diodes of the reference (XMR3, XMR4) are now 16 um wide instead of 2 um, which lowers the cascode gates by about 0.2 V. ``signoff sim benches/crossings.toml bias`` then gave a margin of at least 112 mV in mode 1 (ss_hot) and 434 mV in mode 0, 222 mV at ss_cold in mode 1, and legs of 5.008 to 5.047 uA and 9.942 to 10.031 uA at tt, ss_hot, ss_cold and ff_cold. A width of 8 um left 58 mV at ss_hot. The mirrors' drains now sit below the reference diode's, which moves the legs by under 1 %.

Integrator one layout
---------------------

Magic draws the layout in batch from ``layout/integrator1.tcl`` when you run ``make`` or ``make layout``, and writes ``build/layout/integrator1.gds``. Every device comes from the kit's generators: sg13_hv_nmos and sg13_hv_pmos, each in its own guard ring, and cap_cmim units of 12.9 x 12.9 um.

The capacitor array takes the top of the cell. It holds Cs1 and Ci1 of both sides, 40 units in five rows of eight on a pitch of 17.5 um, inside a ring of 30 dummy units whose plates are joined and tied to AVSS, so that LVS drops them. The pattern is common-centroid by columns. Ci1 of each side fills an outer column and half of the next, and Cs1 of both sides shares the two middle columns, so a column holds at most three groups. A TopMetal1 grid on AVSS fills every gap between units, 1.68 um from the plates. Top plates are joined on TopMetal2 paths that pass only over units of their own group and over the dummies. The units that other groups enclose (the centre unit of each half of the positive side's Ci1, the middle pair of the negative side's Ci1, and Cs1 of both sides) take their top plates from a corner to an island at a gap crossing, down through stacked TopVia2 and TopVia1 to a Metal5 tunnel that runs down the gap between two Metal5 shields on AVSS. Every TopMetal2 shape keeps more than 8 um from another net's, because Magic couples sidewalls up to that distance. Bottom plates run on one Metal4 strap for each group in each column, placed near the tunnels and stubs of their own side. Three transistor rows follow. The first holds the sampling, DAC and reset switches of both sides with the input chopper between them, NMOS on the left and PMOS on the right. The second holds the input pair in its own well (tied to TAIL) in the middle, with the PMOS sources, cascodes, bias, output chopper, CMFB switches and DAC gate logic on either side. The third holds the NMOS sinks and cascodes, the bias diodes and the NMOS halves of the chopper, CMFB switches and logic. Cc, Cr and the three decoupling units form the bottom row, where the negative side's units are the mirror image of the positive side's.

The matched pairs are split into units in one row: M1/M2 as eight two-finger units in the order ABBAABBA, M3/M4 as four three-finger units ABBA, M7/M8 as single fingers ABBA, and M5/M6 and M9/M10 as single fingers ABABAB. The switches of each chopper sit in mirrored order on the two sides of the devices they serve, so both states see the same wiring. Each row is centred on the cell's middle, and the negative side's switches and DAC logic are the mirror image of the positive side's, with drain and source exchanged where the mirror needs it. Every terminal leaves its device on a Metal2 stub to a Metal3 track of its net, in the channel above the row (drains, sources and guard rings) or below it (gates). Devices sit at the top of their row, which keeps drain and source stubs short. A net with tracks in several channels has one vertical Metal4 trunk. The quiet nets (VGP, VGN, GP, GN, TOPP, TOPN, COREA and COREB) take the tracks nearest their row, each between two shield tracks on AVSS, and their trunks run between two Metal4 shield lines, over a Metal3 strip on AVSS where they cross a row. The trunk of each negative-side quiet net takes the free place nearest its positive twin. GN's runs 4 um from GP's, so that both cross the same clock tracks, while the array's stubs push VGN, TOPN and COREB 9 to 18 um from theirs. A bottom-plate stub from the array that would cross a quiet track hops over the quiet block on Metal5, above a Metal4 patch on AVSS.

The clock, DAC logic and bias nets come next in each channel, with the DAC logic nets of the two sides in adjacent pairs, and the twins of the amplifier's halves (OUTP and OUTN, BOTP and BOTN, INP and INN, FOLDA and FOLDB, SRCA and SRCB, CR_POS_OUT and CR_NEG_OUT, CR_POS_CTRL and CR_NEG_CTRL) take the tracks farthest from the row, the positive twins and then the negative ones, each group between two AVSS tracks. No clock or logic stub therefore crosses a twin's track. Twins on opposite sides of the cell have tracks that are mirror images about the middle, and twins whose devices are interleaved share one extent. The other nets' tracks are symmetric about the middle. The twins' trunks mirror each other, run between two Metal4 shield lines on AVSS and keep 1.5 um from other nets' Metal2 stubs. Every other trunk crosses both tracks of each pair or neither, passes at least 2 um from mirrored twins' tracks and keeps clear of the twins' and quiet nets' stubs. Every trunk crosses a row over a Metal3 strip on AVSS. A DAC logic stub runs on to the farther track of its pair, so that both sides' stubs run equally far beside their neighbours. Every net is labelled on its first track, so the extracted netlist keeps the schematic's names.

The drawn configuration is ``signoff/integrator1.toml``. Its runs (``signoff run signoff/integrator1.toml -j 2``) of commit 04a265c and of commit b160b0f, which balances the clock lines between the halves (see below), both gave SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Check
     - Commit 04a265c
     - Commit b160b0f
   * - DRC, the kit's KLayout deck with its maximal rule set
     - no violation
     - no violation
   * - LVS
     - 128 devices and 27 ports match
     - 128 devices and 27 ports match
   * - int1_pm_dm, extracted, 3 corners, 2 modes, 3 temperatures, worse chopper state
     - 90.3 to 100.4 degrees, worst at ss_cold in mode 1 at 85 C (limit 55)
     - 89.7 to 98.9 degrees, worst at ss_cold in mode 1 at 85 C (limit 55)
   * - fault unit_moved
     - caught by LVS (the moved unit is left with both plates unconnected: 59 nets in the layout against 57)
     - caught by LVS, the same way
   * - fault output_chopper_swapped
     - caught by int1_pm_dm (0 degrees at all 18 points)
     - caught by int1_pm_dm (0 degrees at all 18 points)
   * - wiring, extracted
     - 2,303 fF
     - 3,549 fF
   * - area
     - 54,230 um2 (176.1 x 308.0 um)
     - 57,434 um2 (181.5 x 316.4 um)

The run of commit 04a265c took 3 minutes 31 s on 2 cores, 154 s of it for the two faults, and the run of commit b160b0f took 4 minutes 38 s, 170 s of it for the faults. The sections that follow up to the note on the clock lines give the figures of commit 04a265c.

Extraction against the schematic
   The extracted netlist (``signoff extract`` on commit 04a265c) has one device for each finger and the wiring as capacitors only:

   .. list-table::
      :header-rows: 1

      * - Item
        - Schematic
        - Extracted
      * - MOS devices
        - 81
        - 120 (54 NMOS, 66 PMOS)
      * - cap_cmim units
        - 47
        - 77 (47 and the 30 shorted dummies)
      * - wiring capacitors
        - 34 estimates, 176 fF in all (now removed)
        - 742, 2,303 fF in all
      * - wiring on VGP, VGN
        - 20 fF each
        - 208.1 and 175.9 fF
      * - wiring on OUTP, OUTN
        - 20 fF each
        - 203.2 and 242.8 fF

   Of the wiring on VGP, 183.1 fF goes to AVSS (150.5 fF from VGN) and 18.1 fF to OUTP (18.2 fF from VGN to OUTN). Most of the load to AVSS is the grid and the tunnel shields.

Loop figures, extracted and schematic
   The extracted figures come from the run of commit 04a265c above, the schematic's from ``signoff sim signoff/integrator1.toml int1_loop --schematic -j 2`` on the same sources (the schematic without wire loads). Each cell gives -40, 27 and 85 C. The two chopper states differ by at most 0.2 degrees.

   .. list-table::
      :header-rows: 1

      * - Corner, mode
        - pm_dm extracted (deg)
        - pm_dm schematic (deg)
        - pm_cm extracted (deg)
        - pm_cm schematic (deg)
        - unity_dm extracted (MHz)
        - unity_dm schematic (MHz)
      * - tt, mode 0
        - 94.7 / 96.1 / 96.9
        - 102.0 / 104.3 / 105.6
        - 95.0 / 96.7 / 97.7
        - 103.8 / 107.5 / 109.9
        - 22.2 / 19.5 / 17.4
        - 34.2 / 31.1 / 28.5
      * - tt, mode 1
        - 97.1 / 97.6 / 97.4
        - 104.1 / 102.4 / 100.1
        - 98.7 / 100.7 / 102.0
        - 112.5 / 117.5 / 120.5
        - 39.5 / 36.8 / 34.3
        - 70.3 / 70.6 / 68.2
      * - ss_cold, mode 0
        - 99.1 / 100.1 / 100.4
        - 107.5 / 107.1 / 106.1
        - 100.1 / 102.6 / 103.9
        - 114.5 / 120.5 / 123.6
        - 22.8 / 20.8 / 19.0
        - 39.3 / 38.8 / 36.8
      * - ss_cold, mode 1
        - 96.1 / 92.6 / 90.3
        - 94.1 / 87.9 / 84.7
        - 105.3 / 107.4 / 108.1
        - 126.0 / 123.5 / 118.9
        - 45.8 / 43.8 / 40.7
        - 91.1 / 86.9 / 80.2
      * - ff_hot, mode 0
        - 91.8 / 92.9 / 93.6
        - 97.6 / 99.5 / 100.7
        - 92.6 / 93.7 / 94.4
        - 98.9 / 101.5 / 103.1
        - 23.3 / 20.2 / 17.9
        - 35.7 / 31.5 / 28.2
      * - ff_hot, mode 1
        - 94.2 / 95.3 / 95.8
        - 101.6 / 102.8 / 103.0
        - 95.2 / 96.6 / 97.5
        - 105.2 / 108.6 / 110.8
        - 39.5 / 35.7 / 32.6
        - 65.6 / 62.1 / 58.8

   The wiring lowers the differential unity-gain frequency to 50 to 65 % of the schematic's. Note that int1_pm_cm is judged only in the modulator's configuration.

Settling with the drawn integrator one
   Since commit e10a34a the modulator's configuration simulates integrator one's extracted layout. On commit 04a265c, int1_step (``signoff sim signoff/modulator.toml int1_step --corner tt -j 2`` and the same with ``--corner ss_cold,ff_hot``) gave int1_settle_fast 66.1 to 120.9 ns (limit 200 ns) and int1_settle_slow 113.6 to 179.1 ns (limit 400 ns), worst at ss_cold, 85 C in both modes, and int1_chopper_break 1.77 ns at least. A copy of commit d87a14f whose modulator configuration took integrator one from its layout had given 63.3 to 117.7 ns and 108.5 to 173.0 ns, against 57.4 to 109.6 ns and 97.6 to 160.2 ns on the schematic with its wire loads (clean-clone CI run of commit fcb9f1c).

Run times
   Measured one at a time on this machine, on commit d87a14f: drawing 2.3 s, DRC 6 s (17 s inside the whole run, beside its simulations), LVS 1.7 s, ``signoff extract`` 1.7 s, and one int1_loop run (one corner point, both chopper states) 7.4 s. The whole ``signoff run`` took 3 minutes 34 s on 2 cores, 138 s of it for the two faults, and 4 minutes 8 s on the clean clone.

Output chopper fault in the modulator's configuration
   The patch now swaps the output chopper in the layout script too. In the modulator's configuration it still fails int1_settle_fast, with 233.9 to 239.5 ns at all nine points (``signoff run signoff/modulator.toml --only faults -j 2`` on the working tree after commit d87a14f, whose later changes touch only comments, messages and documents). That run was stopped before its clean baseline, which reruns the whole specification, so the check itself was not completed there.

Guard rings that overlapped
   Adjacent devices first shared their guard rings by overlapping them. Where the two rings differed in height, their contact rows did not line up, and the kit's deck found 16 Cnt.b violations in a three-device trial cell. The rings now keep 0.4 um apart.

Vias from the kit's procedures
   Under ``units microns`` the kit's via procedures read the box size as 0.001 um and drew nothing, so stubs were left open. The script paints each via and its metal itself, with the same end caps.

A layout script that fails quietly
   Magic exits with status 0 when its script stops on an error. The Makefile therefore deletes the GDS before the run and fails when none is written.

A gate on the wrong net
   The first LVS run found one DAC logic NMOS with its gate on D where the schematic has DB. The device table was corrected.

Two groups on one strap
   When the array pattern changed, Cs1 of both sides came to share columns, and both had been given the same strap position, which shorted TOPP to TOPN (57 nets in the schematic, 55 in the layout). Strap positions are now chosen for each column from the groups it holds, and the script stops if a column holds more than three.

First floorplan
   One row for each device type and a dedicated row for the input pair gave 56,291 um2. Putting the NMOS and PMOS switches in one row and the input pair between the other PMOS devices gave 45,651 um2.

Coupling between the two sides
   The first extraction, with a checkerboard array and tracks in name order, put 75 fF between VGP and VGN and 61 fF between OUTP and OUTN, and 207 fF and 233 fF of wiring on VGP and OUTP. The unity-gain frequency at tt, mode 0, 27 C fell to 17.9 MHz, against 33.8 MHz for the same netlist with its wiring removed (loop bench as it now stands). The cause was TopMetal2 straps that crossed the top plates of the other side, and tracks of the two sides next to each other. The column-wise pattern and the track order brought the couplings to 29.9 and 23.1 fF and the unity-gain frequency to 21.0 MHz.

Loop bench on an asymmetric netlist
   Once the array was column-wise, the loop bench read the differential loop of the extracted netlist in chopper state B as positive feedback at 1 kHz (381 at -177 degrees, against 306 at -4 degrees in state A), so its margin was 0, although both states agreed above 100 kHz. The differential probe had used the voltage and current of the positive side alone, which holds only for a symmetric circuit. With all wiring removed but the 50 fF from VGP to AVSS, the sign flipped as well. The bench now takes the half difference of both sides' voltages and currents, and on the netlist signed off above both states read 5,540 at -17.5 degrees at 1 kHz (tt, mode 0, 27 C).

Operating point with KLU
   In a trial of the loop bench on the extracted netlist with the folding nodes' wiring removed, KLU gave an operating point 452 mV off VCM, where Sparse gave 1.3 mV. The loop bench now sets ``.options sparse`` in its decks.

Both chopper states
   The loop bench held the chopper in state A only, although the row names the worse state. It now runs a cell that has an input chopper in both states and reports the worse, with each state's figures beside it.

Couplings into the chopped and virtual-ground nets
   The extraction of commit e10a34a (``signoff extract signoff/integrator1.toml integrator1``) coupled the OTA's gates GP and GN to the bottom plates, the inputs and the clocks, and the two sides' virtual grounds and top plates to each other. Because the input chopper joins GP to VGP in state A and to VGN in state B, charge from a bottom plate or a clock edge landed on one side in one state and on the other side in the other. The int1_step bench (``signoff sim signoff/modulator.toml int1_step --corner tt -j 2``) on that commit gave step_a_v = 0.4991 and step_b_v = -0.4957 at 27 C in mode 1 against 0.4999 in both states on the schematic, so the weight differed by 0.7 % between the states.

   There were four causes. The GP and GN tracks lay next to BOTP, INP, CHAB and P2DB in the channels, and the trunks of COREB, CHAB and P2DB ran side by side. In the array, the TopMetal2 straps of Cs1 of both sides ran 2.2 um apart in the middle columns and crossed units of other groups, and adjacent units of different groups faced each other across the gaps. Bottom-plate stubs crossed the virtual grounds' tracks on their way down. The drain and source stubs of the input chopper's switches ran side by side for about 15 um, because the small devices sat at the middle of a 30 um row.

   The layout now keeps every quiet net away from the others, as the floorplan above describes: AVSS shield tracks and trunk lines, the TopMetal1 grid in the array at a pitch of 17.5 um instead of 16 um, TopMetal2 over own units and dummies only, shielded Metal5 tunnels for the enclosed units, bridged bottom-plate stubs, devices at the top of their rows, and the trunk of GN beside that of GP. The couplings below (fF) come from ``signoff extract`` on commits e10a34a and 04a265c:

   .. list-table::
      :header-rows: 1

      * - Pair
        - Before
        - After
      * - GP-BOTP, GN-BOTN
        - 3.63, 3.55
        - 0.04, 0.05
      * - GP-INP, GN-INN
        - 3.33, 3.38
        - 0.02, 0.02
      * - GP-CHAB, GN-P2DB
        - 2.70, 2.05
        - 0.08, 0.00
      * - COREB-CHAB, COREB-P2DB
        - 2.79, 1.87
        - 0.25, 0.09
      * - VGP-VGN
        - 29.91
        - 0.34
      * - TOPP-TOPN, TOPP-VGN, TOPN-VGP
        - 15.79, 7.63, 0.39
        - 0.15, 0.06, 0.09
      * - VGP-OUTN, VGN-OUTP
        - 2.03, 1.96
        - 0.36, 0.21
      * - VGP-OUTP, VGN-OUTN
        - 24.19, 27.08
        - 18.08, 18.15
      * - GP-GN
        - 6.81
        - 0.46

   With the same bench on commit 04a265c, step_a_v is 0.50006 to 0.50009 V and step_b_v -0.49978 to -0.49980 V at tt over both modes and -40, 27 and 85 C, at most 0.30 mV (0.06 %) apart and within 0.05 % of 0.5 V. At ss_cold and ff_hot (``--corner ss_cold,ff_hot``) the two states are at most 0.47 mV apart, at ff_hot. The settling figures are given above.

   Some couplings above 0.5 fF remain, all between terminals of one device. GP-VGN and GN-VGP (0.91 and 0.74 fF, from 2.81 and 3.27 fF) are the drain and source of the chopper's own switches, COREA-OUTN and COREB-OUTP (1.75 and 1.81 fF) those of the output chopper's, and TOPP-BOTP and TOPN-BOTN (4.37 and 4.51 fF) the fringe between the two plates of each Cs1 unit. COREA-FOLDB and COREB-FOLDA (0.58 and 0.69 fF) lie between neighbouring cascodes.

   Every coupling of a quiet net to a signal net matches its mirror within 1 fF. The loads to the supplies do not: VGP-AVSS is 183.1 fF against 150.5 fF on VGN, COREB-AVSS 55.2 fF against 51.9 fF on COREA, TOPP-AVDD 2.95 fF against 1.43 fF on TOPN, and TOPN-AVSS 70.7 fF against 69.7 fF on TOPP. The positive side's Ci1 needs two tunnels and TopMetal2 over the dummy rows where the negative side's needs one tunnel, because of the common-centroid pattern. These loads shift each side's feedback factor by well under 1 % and do not change between the chopper states, and the step figures above include them.

   The grid and the shields add load to the virtual grounds: the wiring rose from 1,766 to 2,303 fF, the differential unity-gain frequency at tt, mode 0, 27 C fell from 21.0 to 19.5 MHz, and int1_pm_dm moved from 88.9 to 90.3 degrees at its worst point. The area grew from 45,651 to 54,230 um2.

Measuring couplings in pieces
   Magic couples two shapes of the same layer up to 8 um apart, so a TopMetal2 island patch 6.8 um from another net's strap gave 0.26 fF on its own. A single extraction does not show where a coupling comes from. Giving every track and stub a label and erasing one region at a time in a copy of the layout kept the net names and showed each region's share.

Isolated grid pieces
   Two islands at neighbouring gap crossings leave the grid segment between them with no connection to AVSS, and Magic extracts it as an unnamed net while LVS still matches. The islands are placed so that no two share a segment.

Clock lines that reached one output
   Since integrator one's extracted layout takes part in the modulator's benches, the offset bench on commit 86b5924 (``signoff sim signoff/modulator.toml int1_offset --corner tt --samples 2 --at mode=0 -j 2``, whose layout is that of commit 04a265c) gave +3,206.8 and +3,146.5 uV, far outside the specification's +/-250 uV. Each rise of P1 kicked v1 differentially (by 18 to 23 mV in the 36-cycle copy of the deck described below), and the chopper flips about 2 ns after P1 rises, while the OTA is still recovering. The virtual grounds therefore differed when the chopper's switches carried their gates' charge across, and that charge piled up with the sign of the chopper state.

   The extraction of commit 86b5924 (``signoff extract signoff/integrator1.toml integrator1``) put 6.87 fF between P1 and OUTP and 0.02 fF between P1 and OUTN, because the trunk of P1 ran 1 um from that of OUTP for about 80 um. The trunks of the other nets were also packed at a pitch of 1 um wherever their pins put them. In each channel the positive side's tracks lay between the quiet block and the clock tracks, and the negative side's beyond them, so a clock stub crossed the tracks of the positive side only. The two sides' DAC logic was not drawn as mirror images either. Smaller imbalances of this kind followed, up to 0.94 fF between the couplings of P2DB to FOLDB and to FOLDA and 1.65 fF between those of NEG_REFN to CR_NEG_OUT and to CR_POS_OUT.

   The routing now keeps the two halves in balance, as the floorplan above describes. Twins of the amplifier's halves lie farthest from the row, between AVSS tracks, with mirrored or shared extents and mirrored trunks lined with AVSS. Every other trunk crosses both twins of a pair or neither and keeps clear of their stubs, and every trunk crosses a row over an AVSS strip. The negative side's DAC logic and single capacitors were redrawn as the mirror image of the positive side's, with drain and source exchanged on six logic devices, which LVS accepts. No device and no schematic changed. The couplings below (fF) come from ``signoff extract`` on commits 86b5924 and b160b0f. The last two columns give each line's largest difference between a positive net and its twin over OUTP/OUTN, COREA/COREB, FOLDA/FOLDB, SRCA/SRCB, CR_POS_OUT/CR_NEG_OUT, CR_POS_CTRL/CR_NEG_CTRL, TOPP/TOPN, BOTP/BOTN, GP/GN and VGP/VGN, and name the positive net.

   .. list-table::
      :header-rows: 1

      * - Line
        - OUTP / OUTN, before
        - after
        - GP / GN, before
        - after
        - VGP / VGN, before
        - after
        - largest difference, before
        - after
      * - P1
        - 6.87 / 0.02
        - 0.07 / 0.07
        - 0.048 / 0.045
        - 0.031 / 0.031
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 6.853 (OUTP)
        - 0.000 (CR_POS_OUT)
      * - P1B
        - 0.00 / 0.02
        - 0.00 / 0.00
        - 0.000 / 0.000
        - 0.031 / 0.031
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.017 (OUTP)
        - 0.000 (GP)
      * - P1D
        - 0.34 / 0.17
        - 0.19 / 0.19
        - 0.017 / 0.041
        - 0.048 / 0.034
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.167 (OUTP)
        - 0.014 (GP)
      * - P1DB
        - 0.21 / 0.28
        - 0.24 / 0.24
        - 0.000 / 0.000
        - 0.031 / 0.031
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.172 (CR_POS_OUT)
        - 0.001 (FOLDA)
      * - P2
        - 0.11 / 0.00
        - 0.07 / 0.07
        - 0.061 / 0.045
        - 0.040 / 0.031
        - 0.076 / 0.076
        - 0.076 / 0.076
        - 0.110 (OUTP)
        - 0.009 (GP)
      * - P2B
        - 0.00 / 0.00
        - 0.00 / 0.00
        - 0.000 / 0.000
        - 0.031 / 0.031
        - 0.074 / 0.074
        - 0.074 / 0.074
        - 0.000 (VGP)
        - 0.000 (VGP)
      * - P2D
        - 0.07 / 0.15
        - 0.07 / 0.07
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.074 (OUTP)
        - 0.002 (CR_POS_OUT)
      * - P2DB
        - 0.14 / 0.65
        - 0.10 / 0.10
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.943 (FOLDA)
        - 0.013 (SRCA)
      * - CHA
        - 0.13 / 0.13
        - 0.20 / 0.20
        - 0.096 / 0.076
        - 0.107 / 0.107
        - 0.077 / 0.077
        - 0.077 / 0.077
        - 0.076 (FOLDA)
        - 0.001 (FOLDA)
      * - CHAB
        - 0.30 / 0.23
        - 0.25 / 0.26
        - 0.076 / 0.076
        - 0.107 / 0.107
        - 0.075 / 0.075
        - 0.075 / 0.075
        - 0.063 (OUTP)
        - 0.022 (COREA)
      * - CHB
        - 0.12 / 0.12
        - 0.19 / 0.19
        - 0.076 / 0.076
        - 0.107 / 0.107
        - 0.076 / 0.076
        - 0.076 / 0.076
        - 0.109 (FOLDA)
        - 0.004 (FOLDA)
      * - CHBB
        - 0.19 / 0.23
        - 0.24 / 0.24
        - 0.075 / 0.076
        - 0.106 / 0.107
        - 0.074 / 0.074
        - 0.074 / 0.074
        - 0.041 (CR_POS_OUT)
        - 0.011 (SRCA)
      * - RST
        - 0.10 / 0.10
        - 0.10 / 0.10
        - 0.000 / 0.012
        - 0.032 / 0.041
        - 0.101 / 0.101
        - 0.101 / 0.101
        - 0.076 (SRCA)
        - 0.009 (GP)
      * - RSTB
        - 0.10 / 0.10
        - 0.10 / 0.10
        - 0.000 / 0.000
        - 0.031 / 0.031
        - 0.097 / 0.097
        - 0.097 / 0.097
        - 0.000 (VGP)
        - 0.001 (FOLDA)
      * - D
        - 0.07 / 0.00
        - 0.07 / 0.06
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.073 (OUTP)
        - 0.049 (CR_POS_OUT)
      * - DB
        - 0.00 / 0.00
        - 0.07 / 0.07
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.061 (CR_POS_OUT)
        - 0.050 (CR_POS_OUT)
      * - POS_REFN
        - 0.08 / 0.00
        - 0.25 / 0.23
        - 0.000 / 0.000
        - 0.062 / 0.062
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.075 (OUTP)
        - 0.016 (CR_POS_OUT)
      * - NEG_REFN
        - 0.00 / 0.28
        - 0.23 / 0.21
        - 0.048 / 0.058
        - 0.062 / 0.066
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 1.649 (CR_POS_OUT)
        - 0.034 (COREA)
      * - POS_REFP_B
        - 0.05 / 0.00
        - 0.23 / 0.21
        - 0.044 / 0.044
        - 0.062 / 0.062
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.055 (OUTP)
        - 0.017 (OUTP)
      * - NEG_REFP_B
        - 0.00 / 0.05
        - 0.23 / 0.21
        - 0.000 / 0.000
        - 0.062 / 0.062
        - 0.000 / 0.000
        - 0.000 / 0.000
        - 0.055 (OUTP)
        - 0.031 (CR_POS_OUT)

   For the four DAC gate nets the table leaves out BOTP/BOTN, whose couplings are not balanced and cannot be while the devices stay as drawn. POS_REFP_B couples 0.637 fF to BOTP and none to BOTN, and POS_REFN 0.234 fF to BOTP and 0.005 fF to BOTN, with the mirror image on the negative side (NEG_REFP_B and NEG_REFN to BOTN). These are the gate-to-drain couplings inside the 30 um PMOS and the 8 um NMOS of each side's DAC switch, for which Magic gives 0.630 fF and 0.221 fF on a lone generated device of each kind. Each side's gate couples equally to its own bottom plate, and the D pattern of the offset bench (+ - - +) cancels their charge over 128 cycles. Every other pair differs by at most 0.057 fF for a clock, DAC or logic line (NOR_NEG_MID to CR_POS_OUT and CR_NEG_OUT), 0.050 fF for D and DB, and 0.014 fF for GP/GN and VGP/VGN (P1D to GP and GN). CMFB and CMREF, which no clock drives, differ by at most 0.045 fF.

   A trunk right above another net's Metal2 stub couples to it along the stub's whole length, which the shield lines do not stop. On the working tree before commit b160b0f, whose trunks still ran over stubs, a 36-cycle copy of the offset deck without mismatch gave +47 uV, and +15 uV once every trunk kept 1.5 um clear. The same copy gave -4 uV on the schematic and +3,134 uV on commit 86b5924. Clock couplings of 0.02 fF to one output therefore still matter at this level.

   The offset bench above gave these figures (uV):

   .. list-table::
      :header-rows: 1

      * - Run
        - Sample 1
        - Sample 2
        - Time on 2 cores
      * - commit 86b5924, extracted layout
        - +3,206.8
        - +3,146.5
        - 9 minutes 46 s
      * - commit b160b0f, extracted layout
        - +43.0
        - +66.3
        - 9 minutes 19 s
      * - commit b160b0f, schematic (``--schematic``)
        - +7.6
        - +40.5
        - 7 minutes 7 s

   The row is met in both samples. The layout still adds +35 and +26 uV to the schematic's figures, whose source was not traced, so the stretch row (+/-50 uV) is missed in sample 2.

   The step bench (``signoff sim signoff/modulator.toml int1_step --corner tt -j 2``) gave these figures over both modes and -40, 27 and 85 C, and every row met:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Commit 86b5924
        - Commit b160b0f
      * - step_a_v
        - 0.50006 to 0.50009 V
        - 0.49998 to 0.50001 V
      * - step_b_v
        - -0.49980 to -0.49978 V
        - -0.49984 to -0.49982 V
      * - largest difference of the two states' magnitudes
        - 0.30 mV (0.06 %)
        - 0.18 mV (0.04 %)
      * - int1_settle_fast, mode 1 (limit 200 ns)
        - 77.0 to 93.9 ns
        - 78.8 to 97.0 ns
      * - int1_settle_slow, mode 0 (limit 400 ns)
        - 127.8 to 149.9 ns
        - 130.0 to 152.3 ns
      * - int1_chopper_break (limit 0 ns)
        - 2.35 ns at least
        - 2.20 ns at least
      * - run time on 2 cores
        - 2 minutes 13 s
        - 2 minutes 44 s

   The balance costs wiring. Tracks of mirrored twins and of the clock lines now reach across the cell, and most trunks of the clock and logic lines lie beyond the rows at the cell's edges. The wiring rose from 2,303 to 3,549 fF, on OUTP from 203 to 259 fF, on OUTN from 243 to 295 fF, on FOLDA from 58 to 102 fF and on FOLDB from 77 to 107 fF. The area grew from 54,230 to 57,434 um2, and int1_pm_dm moved from 90.3 to 89.7 degrees at its worst point.

Real-number model
-----------------

The model (``model/modulator.sv``) is the loop of two delaying integrators and a comparator, one update a rising clock edge. Both integrators take the bit held from the last decision, and then the comparator decides on the new v2:

.. code-block:: text

   v1[n+1] = clip1(leak1 v1[n] + S1(w_in1 (u[n] + e1[n]) + w_dac1 d[n]))
   v2[n+1] = clip2(leak2 v2[n] + S2(w_in2 (v1[n] + e2[n]) + w_dac2 d[n]))
   d[n+1]  = +1 if v2[n+1] > comp_offset - d[n] comp_hyst / 2, else -1

S is the step reached in the integration phase (half a period less 10 ns): a slew at slew1 or slew2, then exponential settling with the time constant that leaves settle1 or settle2 of the step at the phase's end. The weights are read at the end of the phase, so the model divides them by (1 - settle) before it applies S. clip holds each state at its measured swing. e1 and e2 are seeded normal sequences (xorshift64* and Box-Muller, written out in the model, so Icarus and Verilator give the same bits) of rms noise1 and noise2. Reset clears both states and holds d at -1, as the transistors hold D low, so the model's first bit after reset is the transistors' first counted bit. With the transistors' records of the clean-clone CI run of efcb037 at tt, ss_cold and ff_hot in mode 1, the ideal model's 128 bits after the reset equal the transistors' bit for bit at +0.5 V. The other three records were not compared bit by bit. At -0.5 V the ideal loop puts v2 at exactly 0 on every eighth decision, so there the transistors' own tiny errors choose the bit (-0.484 at tt and ss_cold, -0.500 at ff_hot in mode 1).

``benches/blocks.tcl`` measures every parameter at the bench's corner and prints its source (extracted for integrator one, schematic for the rest). It fails when integrator one's netlist is not the extracted one, unless ``-schematic`` is given for a comparison run.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameters
     - Block simulation
     - tt, mode 0 (run below)
   * - w_in1, w_dac1, w_in2, w_dac2
     - one transient of bias, phase generator and both integrators, D from a source: eight cycles with both states within 0.9 V, least-squares fit of each state's settled step against u and d (v1 and d for integrator two)
     - 0.25025, -0.25030, 0.50093, -0.25081
   * - swing1, swing2
     - the same transient, 12 cycles that drive both states to the positive rail and 16 to the negative one; the smaller magnitude
     - 3.062 V, 3.063 V
   * - settle1, settle2, slew1, slew2
     - the largest fitted step: error still to come at the phase's end, extrapolated as an exponential from the last two tenths of a period; largest slope in the phase
     - 8.8e-6, 7.2e-5; 255 and 358 V/us
   * - leak1, leak2
     - loop gain T0 at 1 kHz from the loop bench (``benches/loop.tcl``, the worse chopper state), leak = 1 - (1 - beta)/T0 with beta from the weights
     - 0.999963, 0.999773
   * - comp_offset, comp_hyst
     - comparator with the phase generator, input from integrator two's output impedance, a ramp of +/-1 mV over 24 cycles up and 24 down
     - -0.4 nV, -99 uV
   * - noise1, noise2
     - an estimate: kT/C of the sampling capacitors (cap_cmim read from the netlist, the unit's value from a run at the corner) in both phases and both sides, plus the OTA's density from .noise in the integration phase at fs/2, referred to its input and sampled over pi/2 times the loop crossing
     - 178 uV, 309 uV rms a sample

The comparator's trip points sit within one ramp step (83 uV) of zero, rising and falling, and their difference reads as a hysteresis of -99 uV, which is the resolution of the ramp and not a property of the latch. Its effect on the loop is below the noise. Integrator one's noise is about equal parts kT/C (128 uV) and OTA (123 uV at the virtual ground) at tt. Flicker noise is left out, because the chopper moves integrator one's to fs/2, and integrator two's is shaped by the first integrator's gain.

The model bench (``benches/model.tcl``) runs the block simulations, then the model in Icarus: a 578 Hz tone (bin 37 of 65,536 at 1.024 MHz, 1,156 Hz in mode 1) at eight amplitudes from -60 dBFS to 0.85 FS, each 65,536 bits after 1,024 that are dropped, with a fixed seed a record. ``scripts/spectrum.py`` gives SNDR, and dr_db comes from the -60 dBFS record. The bench then holds 0.9 FS DC for 8,192 cycles and returns to the -6 dBFS tone, and prints the state extremes and the cycles until both states stay within 5 % of that tone's own extremes.

Model runs of commit 3e2c2f9 (``signoff sim signoff/modulator.toml model``, one corner a run):

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner, mode
     - dr_db
     - sndr_peak_db
     - at 0.85 FS
     - v2 peak, 0.85 FS
     - v2 peak, 0.9 FS DC
     - recovery
   * - tt, 0
     - 95.8
     - 89.9 (-3 dBFS)
     - 84.8
     - 1.12 V
     - 1.37 V
     - 0 cycles
   * - ss_cold, 1
     - 95.2
     - 90.0 (-3 dBFS)
     - 84.8
     - 1.02 V
     - 1.36 V
     - 4 cycles
   * - ff_hot, 1
     - 94.3
     - 89.0 (-3 dBFS)
     - 84.4
     - 0.95 V
     - 1.48 V
     - 0 cycles

The swing of both integrators (about 3 V differential) is well above the states reached at 0.9 FS DC, so the model never clips there and recovers within a few cycles.

Cost of the model runs
   A model run took about 3 minutes at tt beside two others: the weights transient 95 s (34 cycles, 2.8 s a cycle), the comparator 50 s (54 cycles), the two loop benches and the noise runs about 20 s, and the model's nine records in Icarus about 20 s. The modulator bench adds the quick set (no noise runs) to its transistor run, about 2.5 minutes on top of its 12 to 14 minutes. The fault on integrator two's DAC reruns the model bench at every corner and mode.

Kept as they are
   The block simulations write their own decks, because a command bench shares no results with another bench: the weights deck repeats the sources and instances of ``benches/int1_step.sp``, and the comparator deck the drive of ``benches/comparator.sp``. Two differences from those benches remain. The comparator deck loads D and DB with 100 fF each, not with the DAC gates of both integrators that the comparator bench uses, and it sets VDDL from the supply (1.08, 1.2 or 1.32 V) where it could read the corner's own parameter, which holds the same three values. The unit capacitor's value is read from a cap_cmim driven by an ideal ramp, a measurement of the kit's capacitor at the corner and not a bench of a block. The loop bench's device lists are read from ``signoff/modulator.toml``, so they stand in one place.

Failures met while the benches were built
   The modulator command bench first ran ngspice from the project's root, where its deck is not, and failed. It now runs in its own folder. The model bench's first overload case was a 0.9 FS sine, which took v2 only to 0.87 V, so it overloaded nothing. It is now 0.9 FS DC, as in ``make overload``. The model's first tcltest file ended with ``cleanupTests``, which cleared the counts that ``tests/all.tcl`` adds up, so its twelve tests were run but not counted. The call is gone. One of the three parallel work items, the block simulations, ended without a result, and ``benches/blocks.tcl`` was written afterwards from its prototype decks.

Failures of the block simulations
   The first weights deck stopped at 25.6 ns with "timestep too small" on IBIAS, with supplies that rose over 200 ns and a 20 ns print step. The deck now rises over 1 us, as the modulator deck does. Its first drive sequence (11 cycles up, 5 down) left v2 at +0.69 V, short of its rail, so the swing read 0.69 V. It now gives 12 cycles up and 16 down, which take both states to both rails at every corner. The first settling error compared the end of the phase with the state just before the next one, which holds the p2 switches' charge injection and integrator two's sampling (0.23 % at tt). The error is now extrapolated inside the phase. The first noise deck gave VREFN no AC value and read the density with a measure on the noise plot, which ngspice refuses. The first noise estimate referred the OTA's noise at the output through the signal gain, which counts the noise that the next cycle does not integrate, and came out at 730 uV a sample at ff_hot. The estimate now samples the OTA's own input noise at the virtual ground. The modulator bench first counted two "Total analysis time" lines, but its deck's second transient (the stress rerun) prints none.

Agreement
   The modulator bench runs the transistor deck as before, then the quick set of block simulations at the same corner, and the model from reset at +0.5 V and -0.5 V for 128 bits without noise, because the transistors make none in transient. In the clean-clone CI run of 3e2c2f9, agree_pos is 0 at every corner and mode, and agree_neg 0 everywhere but ff_hot in mode 1, +0.016, where the transistors' tie at v2 = 0 falls the other way.

Sinc3 decimator
---------------

``rtl/decimator.sv`` is a Hogenauer sinc3 decimator by 256: three 25-bit integrators at the bit rate, and three combs of one delay at the word rate. The arithmetic is modulo 2^25, and the word is exact because the full DC gain, 2^24, fits in 25 bits. The reset is asynchronous, active high, and clears every register. A word covers the bits up to three clock edges before the strobe, the integrators' pipeline.

``benches/decimator_tb.sv`` feeds the decimator constant, alternating, overload and seeded pseudo-random streams, and streams of the model (a 0.5 V sine and DC of 0, +0.5 and -0.7 V), and compares every word with a direct sinc3 FIR over the recorded bits. Strobe timing and missing words count as failures. It runs in Icarus and in Verilator, which starts from random register contents with a fixed seed. ``benches/decimator_reset_tb.sv`` starts clock, input and reset unknown in Icarus and checks every word and strobe bit from the reset through four words after it. The planted comb-delay fault (``tests/faults/comb_delay.patch``) gave 344 failing words, 172 in each simulator, in a copy of the tree.

``flow/decimator.tcl`` runs the kit's stock OpenROAD flow with the slow and fast corners, the fast mode's clock (488.28 ns) and a 5 % early and late derate, then times the routed block in OpenROAD at each corner alone. The run of commit 62a448b (``signoff sim signoff/modulator.toml decimator_tb decimator_flow``): 194 words checked in each simulator with no failure, no unknown output bit, setup slack 238.97 ns (slow corner), hold slack 0.101 ns (fast corner), no routing DRC, antenna or unrouted net, 1,588 cells and 21,842 um2, 111 s of flow on 2 cores. The flow reads one parasitics file from the kit's single rule set at both corners, common clock path pessimism is not removed, and the port budgets (DOUT and RST anywhere in the first half of the bit, outputs within 20 % of it) are the project's own choice, since the specification sets none. The hold slack is the strobe output against a minimum output delay of 0, after the flow's hold margin of 0.1 ns.

Repairs after the review of the built modulator
-----------------------------------------------

A review of the built modulator found faults that no row of the specification sees. This section keeps each repair with its cause, its attempts and the run that shows it; ``doc/design_review.rst`` names the same runs. Where a figure below is from a commit before the last one, the commit is named, and the changes since are listed beside it.

Series nodes of the DAC gates (R22)
   Each DAC switch of both integrators is driven by a two-input gate of P2D (or P2DB) and D (or DB), and the series node of its stack floated whenever the device next to the rail was off: NAND_POS_MID and NAND_NEG_MID in integrator one (NMOS stacks), NOR_POS_MID and NOR_NEG_MID (PMOS stacks), and NX1 to NX4 in integrator two. A floating node took the turning-off device's channel charge and was kicked past the rail: 0.729 to 0.741 V below AVSS in all six modulator runs of the clean-clone CI run of commit a587ec2, with abs(Vds) up to 4.32 V at ff_hot, 3.6 V.

   Attempt 1, the order of the stack swapped (D at the rail, P2D on the output), in trial copies of the modulator deck whose corner and commit were not kept, so only this is given of them: the NAND node still went about 0.3 to 0.5 V below AVSS, swapped or not, because whichever device is at the rail, the node floats while that device is off.

   Attempt 2 (commits 2464a8a and 47ac03e): a keeper of 0.5 um on each series node that tied it to the opposite rail whenever the rail device was off, a PMOS to AVDD on each NAND node and an NMOS to AVSS on each NOR node. Nothing went below AVSS any more, but ``make overload`` on commit 2ea02b9 printed ``rail_excess_xint1_v`` of 0.590 to 0.619 V in all eight runs, on NAND_NEG_MID, now above AVDD. A plain ngspice copy of the tt, +0.9 FS, mode 0 deck showed it at 13.236 us: with DB low the keeper held the node at AVDD, and as P2D rose the node went to 3.92 V while the keeper carried up to 67 uA back into AVDD. The channel currents of the two stack devices stayed below 1e-13 A, so the charge came in through capacitance, most likely the upper device's gate charge as P2D rose; that path was not separated further.

   Attempt 3, kept (commit 76e1509): each keeper is a follower that holds its node a threshold inside the rails while the rail device is off, an NMOS from AVDD gated by the rail device's complementary input on each NAND node (MLA5, MLC5; MNK1, MNK3 in integrator two), and a PMOS to AVSS gated by P2D on each NOR node (MLB5, MLD5; MPK2, MPK4). A NAND node then sits a threshold or more below AVDD, and when P2D rises the upper device conducts it toward the output, which stays high, so a kick has room before it reaches AVDD. The same plain copy with only the keepers changed in its netlist gave at most 0.093 V past a rail on the NAND nodes (NAND_POS_MID between -0.093 and 2.78 V after reset) and 0.119 V on the NOR nodes, and with the new layout's extraction integrator one's farthest node was NEG_REFN, the NOR output, at 0.202 V. The stress probes of every bench print the largest excursion past a rail for each block (``rail_excess_xint1_v``, ``rail_excess_xint2_v`` and the others), so NX1 to NX4 are probed with every other node of integrator two.

   On the modulator deck at ff_hot, 3.6 V, in both modes (``make soa`` on commit a94a2b0, the circuit of commit 76e1509, whose deck runs the first 90 cycles with the power-up and both input signs), ``rail_excess_xint1_v`` and ``rail_excess_xint2_v`` are 0.345 V (mode 0) and 0.346 V (mode 1), both on D, which the comparator drives into both integrators' DAC gates; D went 0.336 V below AVSS at tt before this repair too (``make overload`` on commit 2ea02b9), so the keepers did not cause it. The largest abs(Vds) is 3.767 V while conducting (integrator one's MLD3, with the NOR output NEG_REFN 0.167 V above AVDD) and 3.783 V in any state (the phase generator's MD1N, with P1 0.183 V above AVDD). So the integrators' own series nodes are repaired, but the aims of this repair are missed at ff_hot in two places: D is 0.345 V past a rail against 0.3 V, and abs(Vds) reaches 3.78 V against the supply plus 0.1 V (3.7 V). Both come from the lines between blocks rather than from a stack inside an integrator: D is held low by two 2 um NMOS devices of the comparator's output latch while the DAC gates' devices on it switch, and P1 and the NOR outputs overshoot AVDD by their drivers' edges. Both stand in ``signoff/pending``; no attempt on them was made in this revision. The whole modulator bench of the clean-clone CI run of commit 16e2127 gave the same figures at ff_hot (D 0.345 and 0.346 V past AVSS, abs(Vds) 3.767 V conducting and 3.783 V in any state), and at tt 0.340 V on D with abs(Vgs) 3.640 V and abs(Vds) 3.462 V, where the run of commit 3e2c2f9 had 3.50 V and 4.02 V at tt and 3.82 V and 4.32 V at ff_hot.

Safe-operating-area warnings of the kit's cards (R23)
   The kit's hv MOS cards (``sg13g2_moshv_parm.lib``, read on this machine) state "Maximum drain-source voltage: 3.3" in their header, and each card sets VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX to 3.0 V and VDB_MAX and VSB_MAX to 1.6 V, with SWSOA = 0 in ``sg13g2_moshv_mod.lib``, so ngspice warns only when a deck sets SWSOA to 1. Those files give no reason for the 3.0 V level against the 3.3 V of the header, and none is guessed here. ``make soa`` runs the modulator deck at ff_hot, 3.6 V, in both modes with ``.param SWSOA=1`` and counts the warnings by kind, card and block as ngspice prints them (``scripts/soa_count.awk``); Its first run stopped on a warning line cut in two, because ngspice's buffered stdout and its stderr shared one pipe, and the bench now counts stdout alone. The second ran the whole deck of 280 cycles in both modes at once and was ended by the machine's out-of-memory killer after 24 minutes, with 194 million warnings printed in mode 0 and 12.2 GB held by that ngspice alone: ngspice keeps about 60 bytes for every warning it prints (1.6 million warnings of a one-transistor deck raised its resident size from 33 to 131 MB). The deck is therefore cut to 90 cycles, the power-up, reset, 33 bits at +0.5 V, the flip and 45 bits at -0.5 V, which ran in 12 minutes a mode beside other runs. Its third run ended and printed every figure, but the bench still failed it, because it required two "Total analysis time" lines where the deck's second transient, the stress rerun, prints none (the modulator bench had met the same trap, see Failures met while the benches were built); the bench now requires one such line and the stress figures, and it fails a run that counts no warning at all, since at 3.6 V that can only mean that the cards' checks were off.

   ``make soa`` on commit a94a2b0 (the circuit of commit 76e1509), ff_hot, 3.6 V, 85 C, counted these warnings over the modulator's 182 hv NMOS and 164 hv PMOS devices (mode 0; mode 1 within 10 % of each count and with the same devices):

   ======  ==============  ============  ===========  ==============  ============  ===========
   Kind    hv NMOS         devices       largest (V)  hv PMOS         devices       largest (V)
   ======  ==============  ============  ===========  ==============  ============  ===========
   Vgs     5,749,387       78            4.90         5,255,648       71            4.91
   Vgd     8,950,124       82            4.92         7,921,455       72            5.97
   Vgb     8,962,574       130           3.79         8,641,628       115           4.91
   Vds     3,689,707       62            4.85         2,979,345       61            7.89
   Vdb     7,519,211       103           3.97         14,618,293      129           5.47
   Vsb     2,732,854       62            3.75         10,867,061      86            4.29
   ======  ==============  ============  ===========  ==============  ============  ===========

   The levels are 3.0 V for Vgs, Vgd, Vgb and Vds and 1.6 V for Vdb and Vsb. The bench's two load inverters on DOUT and DCLK (sg13g2_inv_1, lv devices whose cards set 1.6 V for every kind) add 502 to 610 warnings of each kind. The totals are 87.9 million warnings in mode 0 and 81.6 million in mode 1. ngspice checks the levels at every evaluation of a device, Newton iterations and rejected steps included, so the counts are evaluations and not time, and the largest values are trial voltages: no accepted time point puts 7.89 V across a device on a 3.6 V supply, nor 5.8 V across the 1.32 V load inverter. The figures of the accepted points are the stress probes' of the same run: the largest abs(Vgs), abs(Vgd) and abs(Vgb) 3.945 V (integrator one's MLA2, a NAND pull-up whose gate is D, with D 0.345 V below AVSS), abs(Vds) 3.767 V while conducting (integrator one's MLD3) and 3.783 V in any state (the phase generator's MD1N, with P1 0.183 V above AVDD). Every node stays within 0.346 V of the rails, so no junction sees more than about 3.95 V of reverse bias.

   What the counts say: at 3.6 V a gate driven from rail to rail sees 3.6 V, over the cards' 3.0 V level, and Vgs warned on 149 of the 346 devices; a drain or source more than 1.6 V from its body exceeds VDB_MAX or VSB_MAX, and Vdb warned on 232 devices. The 1.6 V junction level is exceeded by up to about 2.35 V (3.95 V against 1.6 V), and the 3.0 V levels by up to 0.95 V, at accepted points. The circuit stays within the header's 3.3 V maximum drain-source voltage only at supplies up to about 3.1 V (3.3 V less the 0.18 V overshoot of the lines); at 3.6 V the largest abs(Vds) of an accepted point is 3.78 V.

   Every bench's stress probes now print, beside the largest abs(Vgs), abs(Vgd) and abs(Vds) of a conducting device (``vgs_max``, ``vgd_max``, ``vds_max``), the largest abs(Vgd), abs(Vgb) and abs(Vds) of any device in any state (``vgd_all_max``, ``vgb_all_max``, ``vds_all_max``), so an off device across a pumped node is seen directly.

Power-up of the integrators (R24)
   While the supply and bias ramped, integrator one's folding node FOLDA swung to 2.3 V and back, because its CMFB sinks were still off when the tail current arrived, and the overload deck stopped there at ss_cold in mode 1 (0.915 us, ``make overload`` on commit 0d04bb4). Integrator one now holds CMFB on CMREF in reset through an NMOS of the Cr switches' size, and its outputs on VCM through a transmission gate, so the sinks conduct as soon as the bias comes up and Cc holds its operating charge when reset ends (commit 2464a8a). The same overload runs on commit fe0aeab then ended at tt in all four cases and at ss_cold in three; the fourth, -0.9 FS in mode 1, stopped with "timestep too small" 0.985 us into the supply ramp ("trouble with node vrefp"). That stop was not reproduced in a plain ngspice copy of its deck, but the copy showed integrator two doing what integrator one had done: its folding node FP rose to 2.02 V at 0.949 us while FN stayed at 0.32 V, with the input pair unbalanced (VGP 1.16 V, VGN 1.28 V) and the outputs ending the ramp at 1.43 V against VCM at 1.5 V. Integrator two now has the same reset precharge (MCRS, MOPN, MOPP, MONN, MONP; commit 2ea02b9), and the same copy with the new netlist kept FP and FN within 0.30 V of each other and below 0.32 V through the ramp, with the outputs at 1.499 V when it ended. A plain ngspice copy of a run deck must drop the deck's own ``.param`` line of defaults (``vdd=3.3 ... mode=0``): in plain ngspice the later definition wins, so the copy otherwise runs at 3.3 V in mode 0 whatever the corner lines above it say, as the first copy of this stop did.

   ``make overload JOBS=6`` on commit 2ea02b9 then ran all eight cases to their end (tt and ss_cold, both modes, +0.9 and -0.9 FS), each 128 bits of overload from reset and then 0 V:

   ==========================  ==========  ==================  ==================  ==================  =========
   Case                        Bit mean    v1 (V)              v2 (V)              v2 each side (V)    Recovery
   ==========================  ==========  ==================  ==================  ==================  =========
   tt, +0.9 FS, mode 0         +0.891      -0.671 to 0.825     -0.251 to 1.439     0.767 to 2.222      0 cycles
   tt, +0.9 FS, mode 1         +0.891      -0.563 to 0.822     -0.238 to 1.427     0.767 to 2.209      0 cycles
   tt, -0.9 FS, mode 0         -0.875      -0.950 to 0.691     -2.446 to 0.350     0.274 to 2.739      0 cycles
   tt, -0.9 FS, mode 1         -0.875      -0.949 to 0.577     -2.430 to 0.337     0.282 to 2.731      0 cycles
   ss_cold, +0.9 FS, mode 0    +0.891      -0.650 to 0.822     -0.251 to 1.421     0.773 to 2.217      0 cycles
   ss_cold, +0.9 FS, mode 1    +0.891      -0.525 to 0.819     -0.227 to 1.421     0.767 to 2.210      0 cycles
   ss_cold, -0.9 FS, mode 0    -0.875      -0.947 to 0.673     -2.439 to 0.346     0.277 to 2.736      0 cycles
   ss_cold, -0.9 FS, mode 1    -0.875      -0.946 to 0.540     -2.426 to 0.329     0.277 to 2.729      0 cycles
   ==========================  ==========  ==================  ==================  ==================  =========

   v1 and v2 are the differential states, the sides integrator two's single outputs, and the recovery the cycles from the overload's end to a normal bit pattern. The two signs differ: at -0.9 FS the bit mean is 0.025 further from ideal, the second state swings to -2.45 V and integrator two's outputs reach 0.27 and 2.74 V, beyond the 0.8 to 2.2 V over which its gain holds, where at +0.9 FS it stays within 1.44 V and 0.77 to 2.22 V. These runs came before the keepers of the DAC gates became followers (R22, commit 76e1509); of the eight, only tt, +0.9 FS, mode 0 was run again on that circuit (``signoff sim benches/crossings.toml overload --corner tt --at level=0.9 --at mode=0``), and it ended with the same bit mean, v2 from -0.282 to 1.425 V, the sides from 0.775 to 2.215 V and a recovery of 0 cycles, with the farthest node past a rail D at 0.339 V where NAND_NEG_MID had been at 0.618 V. In the clean-clone CI run of commit 16e2127 the start-up row read 1 cycle in all twelve runs (5 or 6 cycles in the run of commit 3e2c2f9): with the outputs and the CMFB capacitors held at VCM in reset, both integrators leave reset at their operating point.

Phase generator's windows (R25)
   At ff, -40 C and 3.6 V (ff_hot at -40 C, a point of the locked row that the drawn phase generator will carry) the non-overlap was 3.59 ns, under the row's 4 ns. Both non-overlap ramps were made weaker in the direction that sets the tail, MT1N (NMOS) and MT2P (PMOS). Each attempt ran ``signoff sim signoff/modulator.toml phase_generator --corner tt,ss_cold,ff_hot --at temp=-40,27,85 --at mode=0,1 -j 8`` (18 points):

   ====================================  ==============  ==============  =============
   MT1N, MT2P (W/L in um)                Non-overlap,    Non-overlap,    Non-overlap at
                                         least (ns)      most (ns)       tt, 27 C (ns)
   ====================================  ==============  ==============  =============
   0.6/0.6, 1.4/0.5 (before, a587ec2)    3.59            9.37            5.67 to 6.13
   0.4/0.6, 0.93/0.5                     4.06            10.83           not read
   0.4/0.9, 0.93/0.75                    4.80            12.65           8.20
   0.4/0.8, 0.93/0.7 (kept, a64fe5f)     4.65            12.09           7.46 to 7.87
   ====================================  ==============  ==============  =============

   The kept sizes give at least 4.65 ns at every point of the row (ff_hot, -40 C, both modes), above the 4.5 ns aimed at on the schematic so that the extracted wiring has room, with the order of the edges kept by at least 2.03 ns and no phase error. The plan's upper bound of 8 ns and its lag window of 2 to 4 ns are missed at the outer points: the non-overlap reaches 12.09 ns at ss_cold, 85 C, and the lag runs from 1.71 to 4.41 ns. Both come from one cause: the delays are set by weak devices charging a MIM unit, and their current follows the process, the supply and the temperature, so the non-overlap spreads by a factor of 2.6 (4.65 to 12.09 ns) between the fast-cold and the slow-hot point. No sizing holds a 2:1 window at both ends, and the lower bound is the one that a row locks. Three attempts are recorded above; a delay that tracks less (for example a current-starved stage fed from the bias cell) is left for the drawing of the phase generator, and both misses stand in ``signoff/pending``. The kept sizes cost edge speed: the slowest edge at ss_cold, 85 C is now 2.69 ns against the plan's 2 ns (1.92 ns before), because the gates that the weaker tail ramps drive see a slower input. That miss also stands in ``signoff/pending``; no attempt on it was made, and a regenerating stage after each tail ramp is the cure to try when the block is drawn. The figures of the kept sizes are from the same 18 points rerun on commit 303f154 (``--out build/r25/pg``): non-overlap 4.650 to 12.094 ns, lag 1.709 to 4.408 ns, order margin at least 2.028 ns, chopper margin at least 3.452 ns, reset release 1.888 to 3.488 ns, no phase or chopper error, and at tt, 27 C a non-overlap of 7.46 to 7.87 ns and a lag of 2.68 to 2.94 ns in both modes.

   ``make crossings JOBS=2`` on commit 0e151a3 (beside ``make drift``) then ran every block bench at the crossings. Each figure is the worse of the two modes; the integrator and comparator rows of ``benches/crossings.toml`` were met at every crossing, and the phase generator's window rows were missed where the table shows:

   ============ ============== ============ ============ ============ ============== ============= ==============
   Corner       Non-overlap    Lag (ns)     Order        Slowest      Comparator     int1_step     int2_loop
                (ns)                        margin (ns)  edge (ns)    decision (ns)  settle (ns),  pm_dm, pm_cm
                                                                                     mode 0 and 1  (deg)
   ============ ============== ============ ============ ============ ============== ============= ==============
   Budget       4 to 8         2 to 4       0            2            50             400 and 200   55
   tt           7.46 to 7.87   2.68 to 2.94 3.42         1.89         6.68                         (see R26)
   ss_hot       11.78 to 12.09 4.17 to 4.41 5.60         2.69         9.16           183.0, 125.2  89.9, 85.7
   ff_cold      4.65 to 5.02   1.71 to 1.94 2.03         1.28         4.66           115.1, 68.3   87.8, 84.5
   ff_hot_low   7.92 to 8.20   2.77 to 3.04 3.59         2.06         7.04           141.5, 90.9   88.5, 84.8
   ff_wcs       7.40 to 7.87   2.67 to 3.03 3.46         2.16         6.95           157.8, 97.5   88.6, 84.8
   ss_bcs       7.53 to 7.76   2.68 to 2.86 3.37         1.61         6.31           128.0, 82.1   89.2, 85.2
   ============ ============== ============ ============ ============ ============== ============= ==============

   No phase or chopper error and no wrong comparator decision occurred at any crossing; the comparator's kickback was 4.25 to 6.43 mV (one side, limit 10 mV) and its DOUT edge 0.59 to 1.18 ns. int1_loop kept at least 89.8 degrees (differential) and 91.7 degrees (common mode). The bias legs were 5.008 to 5.047 uA and 9.942 to 10.032 uA, with saturation margins of at least 348 mV in mode 0 and 113 mV in mode 1 (ss_hot). Besides ss_hot and ff_cold, the non-overlap's upper bound is missed at ff_hot_low (8.20 ns) and the edge budget at ff_hot_low (2.06 ns) and ff_wcs (2.16 ns).

Wire loads of the undrawn blocks (R26)
   Integrator two's schematic carried 20 fF on its summing nodes and outputs and 2 fF on its folding, tail and CMFB nodes, and the comparator and bias 2 fF, where integrator one's extraction measured 177 to 209 fF on the summing nodes, 259 to 295 fF on the outputs, about 100 fF on the folding nodes and CMFB and 125 fF on the tail. Each undrawn block now carries wire loads taken from integrator one's extracted values for like nodes, scaled where the block is smaller, with the reason beside each in the schematic (commit 47ac03e). Before (commit e74f334) and after, at tt:

   ==========================================  ====================  ====================
   Figure at tt (both modes, -40 to 85 C)      Before (e74f334)      After
   ==========================================  ====================  ====================
   int2_loop pm_dm_deg                         90.4 to 92.5          88.5 to 89.9
   int2_loop unity_dm_mhz                      8.25 to 17.8          6.01 to 13.0
   int2_loop pm_cm_deg                         86.6 to 88.4          84.9 to 85.6
   int2_loop unity_cm_mhz                      15.2 to 28.0          10.2 to 19.0
   int2_loop dc_error_mv                       2.26 to 2.39          2.27 to 2.39
   comparator resolve_ns (limit 50)            2.38                  6.68
   comparator kickback_mv (one side)           6.38 to 6.57          5.06 to 5.57
   comparator dout_edge_ns                     0.75                  0.85
   bias legs (uA), saturation margin           unchanged: 5.028 to 5.029 and 9.989 to 9.992, 461 and 340 mV
   model dr_db, mode 0 and mode 1              95.79 and 95.31       95.24 and 94.79
   model sndr_peak_db, mode 0 and mode 1       89.94 and 89.47       90.52 and 89.69
   model recovery_cycles, mode 0 and mode 1    0 and 0               5 and 10
   ==========================================  ====================  ====================

   The int2_loop, comparator and bias figures are from ``signoff sim signoff/modulator.toml int2_loop --corner tt`` and ``signoff sim benches/crossings.toml comparator --corner tt`` (and ``bias``), run in a worktree of commit e74f334 and on commit 303f154; the model's from ``signoff sim signoff/modulator.toml model --corner tt`` on commit e74f334 and on commit fe0aeab. The model's after-figures therefore also hold the keepers of R22, the reset precharge of integrator one (R24) and the phase generator of R25, and not integrator two's reset precharge, which came after. The loads cost integrator two about 2 to 3 degrees of phase margin and a quarter to a third of its unity-gain frequencies, and every margin stays above 84 degrees against 55. The comparator decides in 6.7 ns instead of 2.4 ns, within its 50 ns. Of the model's parameters at tt, mode 0, the settling errors fell (settle1 from 8.8e-6 to 2.8e-6, settle2 from 7.2e-5 to 2.0e-5) and integrator two's slew rate fell to less than half (slew2 from 358 to 155 V/us), and the comparator's hysteresis turned from -99 to +68 uV; those trip points are artefacts of the comparator ramp's 83 uV step, which the next revision replaces by a bisection. The dynamic range moved by about -0.5 dB and stays at least 4.8 dB above its 90 dB; the recovery from the 0.9 FS overload now takes 5 and 10 cycles where it took none. On the final circuit (clean-clone CI run of commit 16e2127) the model's dynamic range at tt is 95.51 and 95.09 dB and its least 93.94 dB (ff_hot, mode 1), and int2_loop's least margins 87.8 and 84.5 degrees (ff_hot, -40 C, mode 0).

Offset drift and what the chopper buys (R27)
   ``make drift`` on commit 0e151a3 (the circuit of commit 76e1509, the offset bench at trtol 14) ran int1_offset at tt in both modes with 12 mismatch samples at -40, 27 and 85 C, process and supply fixed (72 runs, 20,599 s together on 8 cores, 216 to 402 s each, none stopped), and then 6 samples at 27 C, mode 0, with CHOP held low. ``scripts/drift.tcl`` takes each sample's drift as the least-squares slope over the three temperatures:

   =====================================  =====================  =====================
   Figure, 12 samples                     Mode 0                 Mode 1
   =====================================  =====================  =====================
   Drift, mean                            -92.6 nV/C             -21.6 nV/C
   Drift, standard deviation              54.3 nV/C              41.5 nV/C
   Drift, worst sample                    -151.2 nV/C            -78.0 nV/C
   Offset at 27 C, mean                   +16.16 uV              +13.15 uV
   Offset at 27 C, standard deviation     20.53 uV               20.74 uV
   Offset at 27 C, worst sample           +62.74 uV              +59.74 uV
   =====================================  =====================  =====================

   Over -40 to 85 C the worst sample moves by 19 uV (mode 0, sample 4: +39.52 to +20.66 uV), against the row's 250 uV. With CHOP low the six offsets at 27 C, mode 0, were +2,072, +677, -1,204, -1,138, -2,243 and -1,105 uV (mean -490 uV, standard deviation 1,569 uV), so the chopper reduces the spread of the offset by a factor of about 76 (1,569 against 20.5 uV) at this corner. The systematic part, a mean of +13 to +16 uV at 27 C beside a spread of 21 uV, is suspected to come from a one-sided coupling of the chopper clocks onto CMFB, which the extraction holds (6.70 fF from CHB against 0.37 fF from CHA, integrator one's extracted netlist in the clean-clone CI run of commit 16e2127); that cause was not simulated apart, and this run is the before of the drawing that balances those couplings. The drift is not zero, so the datasheet no longer says that the offset does not drift. The review's earlier run (mode 0, 12 samples, before the repairs of this revision) gave -61 nV/C on average (standard deviation 57, worst -164) and +24 uV at 27 C (standard deviation 27, worst +79); the bench and circuit differ from this run, so the two are not compared further.

Planted fault on the output chopper
   The patch that swaps integrator one's output chopper phases in the schematic and the layout script no longer applied after the reset precharge devices were added to the layout rows (commit 2464a8a): its third hunk failed against ``layout/integrator1.tcl``, so both configurations' fault runs would have failed to build the fault. It is remade against the present sources with the same eight schematic changes and four layout changes (commit 07ae806), and ``signoff run signoff/integrator1.toml`` on the sources of commit 07ae806 and the clean-clone CI run of commit 16e2127 caught it in both configurations.

A fresh machine (R28)
   ``make test`` installed nothing, so on a machine without pytest it failed with "No module named pytest"; only ``.ci/run`` installed numpy and pytest. ``make test`` now installs each module that the tests import when it is missing, as ``.ci/run`` does. In a clean clone of commit 303f154, on this machine without pytest and with an empty HOME (``HOME=$(mktemp -d) make test``), it printed "installing pytest with pip" and passed: 86 Tcl tests and 41 pytest tests, in 20 s.

CI wall time
   The clean-clone CI run of commit 3e2c2f9 took 59 minutes (3,524 s); its rows' runs added up to 20,987 s, of which int1_offset held 9,759 s (36 runs), the modulator 6,982 s (6), start-up 1,823 s (12) and the model 1,364 s (6), and its three faults took 706 s after the rows. Two levers were taken in this revision and one was tried and dropped:

   - The modulator bench's quick set of block simulations repeated the 34-cycle weights transient and the comparator ramp that the model bench runs at the same corner. ``benches/blocks.tcl`` now keys the block parameters by everything that sets them (the netlists, the corner's header with the run folder's path removed, the supply, mode and temperature, and the scripts that simulate and measure), stores the model bench's full set under ``build/blocks/KEY/``, and the modulator bench's quick set takes them from there when the key matches, printing where it took them from; otherwise it simulates as before. The full set always simulates, so the model's own figures never come from a stored run. In the run of commit 3e2c2f9 the quick set took about 2.5 minutes of each modulator run, about 900 s in all. In the clean-clone run of this revision the lever took nothing: signoff started the modulator runs first and the model runs only after the offset and step runs, so all six modulator runs reached their quick sets about 20 minutes in, found no stored parameters and simulated them (each printed a fresh ``block parameter key``). The order in which signoff starts benches is its own, and this bench cannot wait for another.
   - ``make check`` starts the integrator1 configuration on one core beside the modulator's instead of after it (about 1.5 minutes on two cores when it ran after it).
   - Tried and dropped: the offset bench at trtol 28 instead of 14. On copies of the run deck at tt, mode 0, sample 1, timed with ``rusage all`` on the loaded machine, it took 235 s instead of 350 s (31,093 accepted points instead of 37,876, 127,550 iterations instead of 156,067) for 15.716 uV instead of 15.853 uV; a maximum step of 40 ns instead of 10 ns at trtol 14 took 254 s (29,124 points, 138,683 iterations) for 15.804 uV, and with trtol 28 as well it stopped with "timestep too small" 0.204 us into the supply ramp. But ``make drift`` on commit 303f154 with trtol 28 lost 20 of its 72 runs to "timestep too small" in normal operation on node IBIAS, 17 of them at -40 C (6 of 12 in mode 0, 11 of 12 in mode 1); a plain ngspice copy of one of them (mode 1, -40 C, sample 1) stopped at the same 15.914 us with trtol 28 and ran past 45 us with trtol 14. ss_cold, a CI corner, is at -40 C, so the bench keeps trtol 14. The 72 runs of that batch took 17,760 s together on 8 cores beside other runs (35 to 476 s each, the short ones stopped).

   The comparator's ramp (54 cycles, about 50 s a model run) is left for its bisection in the next revision, and the offset bench stays the largest sum. The estimate before the run, from the run of commit 3e2c2f9 less the quick sets: 20,100 s of rows over 8 cores (2,513 s), plus the faults (706 s) and the tests (about 60 s), about 55 minutes, over the 45 minutes aimed at.

   The clean-clone run of ``.ci/run`` on commit 16e2127 took 54 minutes (3,218 s) on this 8-core machine and passed: 86 Tcl and 41 pytest tests, the modulator's 23 rows in 2,622 s and its three faults in 579 s (SIGNOFF PASS), and the integrator1 configuration beside it (rows 250 s, faults 246 s, SIGNOFF PASS). Read from the run folders' file times:

   ==================  ====  ===================  ===================
   Bench               Runs  Seconds, 3e2c2f9     Seconds, 16e2127
                             (sum)                (sum, range)
   ==================  ====  ===================  ===================
   int1_offset         36    9,759                8,789 (199-319)
   modulator           6     6,982                7,784 (1,195-1,404)
   startup             12    1,823                1,413 (103-133)
   model               6     1,364                1,130 (176-201)
   int1_step           18    673                  865 (34-65)
   int1_loop           18    174                  214 (8-17)
   decimator_flow      1     150                  136
   int2_loop           18    51                   50 (2-4)
   decimator_tb        1     11                   9
   Sum                       20,987               20,390
   ==================  ====  ===================  ===================

   The sum is 2,549 s over 8 cores; with the faults (579 s) and the tests the estimate is 52 minutes against the 54 measured. The integrator1 configuration ran on one core beside it (its rows 250 s and its faults 246 s, 8 minutes of one core) and adds nothing to the wall time while the modulator's rows leave cores idle at their end. The modulator's runs grew by about 130 s each with the new devices and wire loads and with their quick sets simulated, and the offset runs shrank by about 27 s each, for reasons not separated here (the circuit and the machine's load both changed). CI misses the 45 minutes aimed at by 9 minutes. On 4 cores the rows alone would take about 85 minutes (20,390 s over 4) and the whole run, with the faults, about 1.7 hours, close to the 120-minute limit. The levers left, with what each is worth by the figures above (none was run):

   - Sharing in the other direction. In this run the modulator runs reached their quick sets about 20 minutes in and the model runs started after about 35 minutes, so if the modulator bench stored its quick set under the key and the model bench took the weights, comparator and loop parameters from there and simulated only its noise runs, each model run would save about 145 s of its 176 to 201 s: about 870 s of CPU, under 2 minutes of wall time.
   - The comparator's bisection in the model bench: about 50 s of each of its six runs and the six runs of the fault on integrator two's DAC, about 600 s of CPU.
   - A cheaper offset bench that keeps its window, samples, corners and modes: its 36 runs are 43 % of the sum, so a third off them would save about 2,900 s of CPU, about 6 minutes. Of the settings tried, the only one that saved that much stopped runs; the next to measure are the load (integrator two whole, where the offset needs only its sampling network on v1) and the step limit of 10 ns, on a batch at -40 C like the one that caught trtol 28.

   Only the last can close the 9 minutes with the other two, so the 45-minute aim stays open.
