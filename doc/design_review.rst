Design review
=============

The plan of the modulator was reviewed before design work began, by reviewers who had no part in it and who read only the specification and the plan. They worked concrete cases by hand. The table keeps each fault they could show, its severity, the fix that went into the design, and the bench or row that now covers it. A second set of cases, found later by reading the plan and the specification, follows in the same form.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the switches held in the integration phase, the virtual grounds and the CMFB node of an integrator touch only capacitors and gates. A 1 % current imbalance into about 26 MOhm drives the output common mode to a rail, and the loop probe measures a dead OTA.
     - high
     - The loop bench adds bench-only 1 GOhm paths across each Ci and, across each Cc, the refresh voltage (VCM less the CMFB reference) in series with 1 GOhm. It checks the outputs against VCM within 20 mV and every listed amplifier device for saturation, and prints a margin of 0 when either check fails or there is no crossing.
     - ``int1_loop`` and ``int2_loop`` at every corner, temperature and mode (rows ``int1_pm_dm``, ``int1_pm_cm``, ``int2_pm_dm``, ``int2_pm_cm``)
   * - R2
     - At ss, -40 C and 3.0 V an NMOS DAC switch to VREFP, a PMOS DAC switch to VREFN and a VDDL PMOS in an AVDD well are cut off by body effect.
     - medium
     - The DAC switch to VREFP is a PMOS and the one to VREFN an NMOS, in both integrators. Transmission gates are sized at 1.5 V. The comparator's VDDL outputs are NMOS push-pull stages whose pull-up gate swings to AVDD, so the VDDL side has no PMOS and no well of its own.
     - ``modulator`` (rows ``mean_pos``, ``mean_neg``) at ``ss_cold``
   * - R3
     - At 3.6 V every device across the full supply exceeds the 3.3 V rating of the process for its length.
     - medium
     - Devices across the full supply have L of at least 0.6 um (NMOS) or 0.5 um (PMOS). Every bench prints ``vgs_max`` and ``vds_max``, the largest abs(Vgs) and abs(Vds) of any MOS device over the run. The datasheet states the overstress.
     - printed figures of every bench at ``ff_hot``
   * - R4
     - A reset released on p1, the chopper divider's own edge, leaves the final chopper state after 128 or 127 toggles to chance, and with it the sign of the offset figure.
     - medium
     - The phase generator synchronises RST on the falling clock edge, so reset always ends at the start of p2, and it holds the divider in state A while reset is asserted. The offset bench reads v1 at the same point of p1, 128 cycles apart.
     - ``int1_offset`` with mismatch at every corner and mode (row ``int1_offset``)
   * - R5
     - With the output chopper's phases swapped, positive feedback sends v1 to a rail, no settling time is found and the run is void, so the planted fault is never caught.
     - medium
     - ``int1_step`` prints the whole integration phase as ``settle_ns`` when the step ends more than 5 % from its ideal size, so a railed output fails the row by a figure.
     - the fault entry on ``int1_settle_fast``
   * - R6
     - Near full scale the states leave the output range, the model cannot overload, and a sinc3 word coded +/-1 can wrap.
     - medium
     - The stable input range is stated as about 0.85 FS, and integrator two's gain is held over 0.8 to 2.2 V a side. The model and decimator parts are not built yet, so their share of the fix stands on the pending list.
     - pending (model, decimator)
   * - R7
     - The settling budget left out slewing, so a full-scale step at the first-cut current took about 180 ns against 120 ns.
     - low
     - The tail of integrator one's OTA is 30 uA (mode 0) and 60 uA (mode 1).
     - ``int1_step`` prints ``settle_ns``, ``slew_ns`` and the extremes of v1 (rows ``int1_settle_fast``, ``int1_settle_slow``)
   * - R8
     - About 133 runs from the locked rows do not fit in the CI time at 1.5 to 4 s a clock cycle.
     - high
     - The offset bench is lean (integrator one, bias, phase generator and integrator two's sampling network only). The modulator bench resets for 8 cycles and may run 60 minutes. The seconds per cycle are measured outside CI (design notes, run time of the long benches); CI prints no such figure.
     - CI wall time of every landing: 80 minutes (4796 s) for the clean-clone run of commit fcb9f1c and 84 minutes (5045 s) for that of 9331ed6, over the 60 minutes of the plan. The offset bench (36 runs) and the modulator bench (6 runs) cost most, at about 10 and 35 minutes a run in the typical batch of the design notes; a smaller phase generator (166 of the 287 devices in the offset bench) and a cure for the stalls at reltol 1e-3 would each cut them.
   * - R9
     - The offset budget took one sigma of switch injection mismatch as the worst of six samples.
     - medium
     - The top-plate and input-chopper switches are sized from the offset budget, the smallest W x L for under 5 kOhm.
     - ``int1_offset`` with mismatch (rows ``int1_offset``, ``int1_offset_stretch``)
   * - R10
     - A 12.6 um unit gives 240 fF, not 250 fF.
     - low
     - Every unit capacitor is 12.9 um x 12.9 um.
     - the schematics of both integrators

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The dynamic-range row is to be judged on parameters from extracted blocks, but the plan's model takes the schematic's. Layout that adds 300 fF to each virtual ground would change noise, feedback factor and weights while ``model_dr`` stayed green.
     - medium
     - The model bench simulates integrator one's extracted netlist at each corner for weights, gain, swing, settling and noise, fails when that netlist is missing, and prints the source of every parameter. The case was run both ways at ff_hot in mode 1 on commit 3e2c2f9: with integrator one's schematic (``-schematic``, outside CI) the OTA's sampled noise read 193 uV a sample against 146 uV extracted, its crossing being higher, and dr_db 92.98 dB against 94.28 dB extracted. Slew (1,044 against 317 V/us) and settling error (3.5e-5 against 1.7e-8) moved too, the weights by less than 0.001.
     - model_dr at every corner and mode, parameters from the extracted integrator one

Review of the first cut
-----------------------

The first cut was read block by block and run at typical in both modes, with int1_step at ff_hot and the phase generator with integrator one at four crossings. A second run measured its simulation cost. The rows below keep what was found and what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The chopper flips on the clock edge that ends p2, so it breaks while integrator one's top-plate and DAC switches are still turning off. With the first-cut phase generator the step bench measured the break 2.8 to 3.8 ns before the last p2-phase switch gate turned off (tt, both modes, -40 to 85 C).
     - medium
     - The chopper state now flips while p1 is high, from a master latch that is open only in p2, so the break follows p1's rise. The step bench measures the margin from the last p2-phase switch gate of integrator one turning off (P2, P2B, P2D, P2DB and the four DAC switch gates) to the first chopper switch breaking, after both chopper states.
     - ``int1_step`` (row ``int1_chopper_break``, at least 0 ns, at every corner, mode and temperature)
   * - R12
     - Reset clears the chopper divider, so the step bench settled only the state-A phase and the loop bench held state A. The crossed paths of state B were never settled or probed.
     - medium
     - The step bench settles two phases after reset: state A with +FS and D low (v1 up by 0.5 V), then state B with -FS sampled in the p1 before and D high (v1 down by 0.5 V). Each phase's ideal step is computed from the sampled input, D and the reference, and both are printed with the chopper state read in each phase. ``settle_ns`` is the worse of the two. The loop bench probes both chopper states and prints the worse margin.
     - ``int1_step`` (rows ``int1_settle_fast``, ``int1_settle_slow``), ``int1_loop`` (rows ``int1_pm_dm``, ``int1_pm_cm``)
   * - R13
     - The largest abs(Vds) counted a node that floats past a rail across a device that is off (3.96 V at ff, 3.6 V, -40 C, on a NOR gate's series node of the DAC logic).
     - low
     - The stress probes count abs(Vgs), abs(Vgd) and abs(Vds) only while a device conducts (0.5 V of gate drive at either end of its channel), and name every node more than 0.1 V past a rail apart, with ``rail_excess_v`` for the largest.
     - ``vgs_max``, ``vgd_max``, ``vds_max`` and ``rail_excess_v`` of every bench with stress probes; tests of the probe script
   * - R14
     - int1_step and int1_offset shorted integrator two's bias legs and loaded integrator one with a copy of integrator two's input network whose switches were smaller than the cell's.
     - low to medium
     - Both benches load integrator one with integrator two itself, fed from the bias cell as in the modulator. D comes from a source through 200 Ohm, the one stand-in of the block benches.
     - ``int1_step``, ``int1_offset``
   * - R15
     - CI took 109 minutes at the landing of the first cut against its 120-minute limit. The phase generator alone set the time step (832 accepted and 303 rejected points a cycle).
     - high
     - A phase generator of 72 devices with each line driven by one gate, no stress rerun in the offset bench, and looser step control checked on every bench at tt: trtol 28 at reltol 1e-4 for every bench, and reltol 5e-4 with trtol 14 for the offset bench alone (see the design notes).
     - CI wall time of the landing, with the points and seconds a cycle before and after in the design notes
   * - R16
     - Five runs at -40 C stopped in their supply ramp with "timestep too small", at regenerative events: a latch of the phase generator or the comparator resolving while the supply passes 0.8 to 1.4 V.
     - high
     - The stops came where a latch resolved from a balanced state: the first-cut phase generator's flip-flops and the comparator's output latch during the ramp, and the comparator's StrongARM stage deciding on integrator two's shorted outputs during reset. The new phase generator has no flip-flop. RST now holds the comparator's output latch (D low) and keeps its StrongARM stage precharged, so no latch resolves a balanced input during power-up or reset. Reset also holds the phase generator's chopper gates in state A from power-up, which a stop at ss_cold with looser step control showed resolving in the supply ramp. Simulator options only moved the stops (design notes).
     - every corner run of ``mean_pos``, ``mean_neg``, ``int1_offset`` and ``startup``; a batch of 42 shortened runs at the three corners

Review of the work orders for corners, layout and model
-------------------------------------------------------

The work orders that follow the first cut were read against the plan, the locked limits, the landed benches and the sign-off command's behaviour. Nothing was simulated for this review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The loop bench found its probe points by instance name, but the extracted netlist renames every device, so every extracted loop run would fail as a run that can't run.
     - high
     - The loop bench finds the Ci and Cc pairs, the gates it breaks and the devices whose saturation it checks by model and nets.
     - a parser test on a short netlist written by hand in the extracted form; ``int1_loop`` on the extracted netlist (row ``int1_pm_dm`` of the integrator1 configuration)
   * - R18
     - The CI estimate summed the runs over 8 cores, but the longest run, the fault phase and the second configuration come on top of that sum.
     - high
     - The estimate is the larger of the longest run and the sum over 8 cores, plus the fault phase and the integrator1 configuration.
     - CI wall time of the landing
   * - R19
     - A state-B step with the input held at +FS and D high moves v1 by 0.25 (1 - 1) = 0, so the bench would read a good circuit as never settled.
     - medium
     - The input is switched to -FS before the state-B sampling phase, and each ideal step comes from the sampled input and D.
     - ``int1_step`` (rows ``int1_settle_fast``, ``int1_settle_slow``) and its tests
   * - R20
     - A start-up read against its own end value passes outputs stuck at a rail or a bias leg that is off, because they are constant from the first cycle.
     - medium
     - Each end value must also lie in an absolute band: common modes within 50 mV of VCM, bias legs within 20 % of 5 or 10 uA. Otherwise the bench reads the whole window.
     - ``startup`` (row ``startup``) and its stuck-output and leg-off tests
   * - R21
     - The fault build netlisted only the schematics, so a fault copy kept the unpatched layout, and a clean clone had no layout at all.
     - medium
     - The layout is a file target of plain ``make``.
     - the faults on ``int1_settle_fast`` and on LVS

Review of the built modulator
-----------------------------

A design review of commit 8186f4e reported the faults below on the circuit side, which no row of the specification sees; what that review read is not restated here. Their repairs, attempts and figures are in the design notes, under Repairs after the review of the built modulator.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The series nodes of the DAC gates' stacks in both integrators float while the device next to the rail is off, and are kicked 0.74 V below AVSS, with abs(Vds) up to 4.32 V at ff_hot; integrator two's nodes were never probed.
     - high
     - A keeper of 0.5 um on each series node ties it to the opposite rail whenever the rail device is off. The stress probes print the largest excursion past a rail for each block, so every node of integrator two is probed.
     - ``make soa`` (the modulator deck at ff_hot in both modes, with ``rail_excess_xint1_v``, ``rail_excess_xint2_v`` and ``vds_all_max``), and every modulator run of CI
   * - R23
     - The kit cards' safe-operating-area limits (3.0 V, and 1.6 V for the junctions) are never checked, because the cards set SWSOA to 0, and the stress probes see an off device only through the rail excess.
     - medium
     - ``make soa`` counts the cards' warnings by kind, card and block at ff_hot, 3.6 V, in both modes; every bench prints the off-state abs(Vgd), abs(Vgb) and abs(Vds) beside the on-state figures; the datasheet states the rating, the card levels and the junction limits exceeded.
     - ``make soa`` (not in CI); the stress-probe tests in ``tests/stress.test``
   * - R24
     - While the supply and bias ramp, integrator one's folding node swings to 2.3 V, and the overload deck stopped there at ss_cold in mode 1; -0.9 FS was never run.
     - medium
     - Both integrators hold their CMFB node on its reference and their outputs on VCM in reset. The overload bench runs either sign and prints both states' extremes and the cycles to a normal bit pattern.
     - ``make overload`` (8 runs: tt and ss_cold, both modes, +0.9 and -0.9 FS; not in CI); the ``startup`` row; the overload bench's tests
   * - R25
     - At ff, -40 C and 3.6 V the non-overlap is 3.59 ns, under the 4 ns of the locked row that the drawn phase generator will carry.
     - high
     - The non-overlap ramps' tail devices are weaker (MT1N 0.4/0.8 um, MT2P 0.93/0.7 um): at least 4.65 ns at every point of that row. The plan's 8 ns upper bound and 2 to 4 ns lag window stay missed at the outer points, in ``signoff/pending`` with their cause and three attempts.
     - ``signoff sim signoff/modulator.toml phase_generator`` at tt, ss_cold and ff_hot, -40, 27 and 85 C, both modes; ``make crossings``
   * - R26
     - The undrawn blocks carry wire loads about ten times smaller than integrator one's extraction measured for like nodes.
     - medium
     - Integrator two, the comparator and the bias take their wire loads from integrator one's extracted values for like nodes, each with its reason beside it.
     - ``int2_loop``, the comparator bench and the model bench at tt, before and after (design notes)
   * - R27
     - The datasheet says that the offset does not drift with temperature; no run measured drift.
     - medium
     - ``make drift`` runs int1_offset with 12 mismatch samples at -40, 27 and 85 C in both modes, and 6 samples with CHOP low, and prints each sample's drift and the statistics; the datasheet gives the measured figures.
     - ``make drift`` (not in CI); ``tests/drift.test``
   * - R28
     - ``make test`` fails with "No module named pytest" on a fresh machine, so the README's set-up does not set up.
     - low
     - ``make test`` installs numpy and pytest when they are missing.
     - a clean clone with an empty HOME and without pytest: ``make test`` (design notes, A fresh machine)
