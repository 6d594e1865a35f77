Design notes
============

Each entry is a failure met while the first cut was built, with its cause
and the fix that was taken. Figures are from schematic simulations at the
corner named.

Bias
----

Beta-multiplier current far too high
   With 2.6 to 5.2 kOhm of rppd the core ran at 20 to 66 uA and vbp
   collapsed to 0.3 to 1.4 V. The hv NMOS pair was not near weak inversion,
   so the current follows 1/(2 beta R^2) and a small resistor gives a large
   current. R1 was raised to about 11 kOhm (rppd, 1 x 42 um) and the PMOS
   mirror widened to 8/4 um. The core now runs at 10.0 uA at tt, 7.9 uA at
   ss_cold and 13.2 uA at ff_hot.

Bias stuck at zero current
   Without the injector the 10 us supply ramp of the startup bench leaves
   the core at 6.7 pA at ss_cold, although it happens to start at tt. The
   start-up senses the core through a quarter-size PMOS copy and injects
   from vbp into vbn until the sense node rises. The planted fault
   ``startup_injector_on_sense`` shows the same failure.

rhigh rejected
   rhigh moves by about 37% over the corners against 9% for rppd, so the
   beta multiplier uses rppd.

Common-mode reference
---------------------

vcm 5 mV low
   The 20 um power-down switch added about 0.4 kOhm to the top leg of the
   divider. The switch was widened to 40 um and the top segment shortened
   by 0.8 um, which puts vcm at 1.5000 V within 0.1 mV at every corner.

Integrators
-----------

Folding sinks in triode
   The fold node sat at 0.17 V because the triode device of the vcasn
   replica was too wide. It was narrowed from 10 to 3 um.

Output common mode 43 to 70 mV high
   Finger counts and drain voltages put the tail at 170 uA instead of 160
   and the sinks at 115 instead of 120 uA, and the cmref diode did not
   match the output branch. The tail and sink widths were trimmed. The
   output common mode is now within 3 mV of 1.5 V at every corner.

OTA1 noise 40 nV/rtHz
   Flicker noise of the NMOS folding sinks dominated at 8 kHz. The sinks
   and their mirror were lengthened from 2 to 4 um, which gives
   29.9 nV/rtHz at tt.

False phase margin in the loop benches
   A first loop deck read 35 degrees in phase 2 because the copies of the
   integrator in one deck shared the reference, vcm, bias and supply
   sources, so one copy's injection reached another. Each copy now has its
   own sources. A plain series injection at the gate read over 120 degrees,
   because the input-pair gate capacitance (0.57 pF) is large against the
   summing node, so a shunt current injection is combined with it.

Quantizer and clocks
--------------------

Comparator memory
   Every 1 mV decision repeated the previous one. The NAND latch loaded the
   StrongARM outputs with a gate capacitance that depends on the latch
   state. Two inverters per side now sit between the StrongARM and the
   latch, the first with a low threshold.

Comparator offset
   An 8/1 um input pair gave about 14.5 mV at 3 sigma over eight samples.
   A 12/1 um pair with a larger latch gives about 10.8 mV over ten.

Non-overlap gap too short at the corners
   Four delay stages gave 3.6 ns at every corner. The ss_cold and ff_hot
   corners hardly move the hv inverter delay, because temperature offsets
   process, so the real extremes are ss at 85 C and ff at -20 C. Six stages
   give 3.8 to 7.2 ns across those.

Early-to-delayed spacing too long
   With L = 2 um the spacing reached 3.2 ns at ss and 85 C. The chain was
   shortened to L = 1.5 um.

Up-shifter power-down default drawing current
   A single always-on long device that tips the latch when dvdd is absent
   would draw 1 to 10 uA. The tipping device is now gated by dvdd behind two
   diodes and draws at most 10 nA with dvdd up.

Whole modulator
---------------

Operating point of sdm_core
   With every supply at its final value the operating point did not
   converge (gmin and source stepping failed) and ngspice stopped. The
   benches now start from zero supplies and inputs, whose operating point
   is trivial, and ramp avdd, dvdd, the reference and the input in 500 ns
   with pd high.

Time step collapsing at avdd
   With reltol = 1e-3 a sign-off run lost four of about twenty runs (dc at
   ss_cold and one mismatch seed, wakeup at ff_hot, pd at tt and -20 C) to
   "time step too small" at the avdd node. Two stopped at exactly 26 ns of
   the supply ramp, the others about 10 ns after a rising clk edge, where
   the comparator regenerates and the sampling switches close. Removing
   any one of several cells moved the failure away, so no single device is
   at fault. A 1 fF capacitor from every node (ngspice cshunt) and a slower
   ramp only moved the failures to other runs. The ramp failures came back
   at the same instant with reltol = 1e-4: with both supplies rising
   together, the clk shifter fights its power-down default while dvdd is
   near the NMOS threshold. The benches now bring dvdd up first, then
   avdd in 500 ns, and start the clock after the ramp. For the failures
   near the clock edges the sign-off options went back to reltol = 1e-4,
   at about twice the CPU time.

Power-down current below zero
   At ss_cold and -20 C the avdd part of the power-down current read
   -0.4 nA at every reltol from 1e-3 to 1e-5, so it is a real current that
   the reference and the input return through avdd, not integration error.
   The pd bench counts each supply by magnitude, so such a current adds
   to the figure instead of cancelling leakage.

DC bench CPU time
   With reltol = 1e-3 the DC bench took 1173 CPU seconds at tt and about
   46 minutes at ss_cold. With reltol = 1e-4 it takes 43 to 52 minutes at
   tt, at ff_hot and for each mismatch seed, and longer at ss_cold.
   Either way it misses the 10-minute allocation of the CPU plan, and with
   three corners and four mismatch seeds in parallel it sets the CI wall
   time, far past the 30-minute aim.
