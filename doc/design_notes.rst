Design notes
============

Each design failure met while the first cut was built is kept here with its cause and its fix. Figures name the run or deck that gave them.

Phase generator
---------------

Non-overlap across temperature
   The first delay chain (L of 3 um) gave p1d a lag of 4.0 ns at typical, on the edge of the 2 to 4 ns window, and only about 1 ns between the fall of p1d and the rise of p2. The cause was that the non-overlap came from the delay chain alone. The feedback to each NOR gate is now taken from two further long-L inverters after the delayed phase, so the non-overlap no longer depends on the p1 to p1d lag. With delay inverters of L 1.8 um and feedback inverters of L 2.6 um the schematic gives 5.7 ns of non-overlap and 2.4 ns (falling) to 2.8 ns (rising) of lag at typical in mode 1. At ss and 85 C the prototype of the same chain gave 9.1 ns of non-overlap and 4.35 ns of lag, and at ff and -40 C 4.4 ns and 1.8 ns, so the corner crossings still leave the stated windows by up to 1.1 ns. The integrators only need the order of the edges (p1d falls before p2 rises), which holds with at least 2.6 ns to spare in every case run.

Chopper states
   In the first netlist the break-before-make NOR gates of the chopper took the inverted chopper states as their second input, so both states were held low at the operating point. Each NOR gate now takes the other state itself.

Reset polarity
   The two-flop reset synchroniser first drove RSTS from the wrong side of its second flop, so RSTS was low while RST was high. RSTS now comes from the inverted slave node, and it falls about 3 ns after the falling clock edge that starts p2 (typical, mode 1).

Benches
-------

Operating point of the switched-capacitor benches
   The first int1_step bench stopped in ngspice with "Transient op failed, timestep too small". Capacitor-only nodes and the latches of the phase generator left no operating point that gmin or source stepping could reach. Every transient bench now starts from 0 V: supplies, references, bias and inputs rise over the first 200 ns while reset is held, so the operating point is the unpowered circuit.

Comparator
----------

NOR latch node above AVDD
   The series node of a NOR gate floated 0.29 V above AVDD for a whole p1 when its upper PMOS was held off, which put 3.59 V across one device at 3.3 V. The order of the two PMOS devices was swapped, and the node now rises at most 0.18 V above AVDD (tt) and 0.17 V (ff).

Kickback
   With 2 um input devices the kickback onto integrator two's outputs was 7.6 mV (tt) and 8.2 mV (ff), against 10 mV. The input devices were halved to 1 um, which gives 3.3 to 4.5 mV at a cost of about 0.5 ns of decision time.

Reset overshoot
   The latch outputs jump about 0.18 V above AVDD for under 1 ns as reset starts. Smaller reset devices did not help, so the overshoot stands and is part of the largest abs(Vds) that the benches print.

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
