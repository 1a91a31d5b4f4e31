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
     - Not built yet. Once integrator one is drawn, the model bench must simulate its extracted netlist at each corner for weights, gain, swing, settling and noise, fail when that netlist is missing, and print where each parameter came from.
     - pending (model)
