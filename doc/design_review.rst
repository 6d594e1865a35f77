Design review
=============

The plan was reviewed before any design work by reviewers who read only the
specification and the plan. They worked concrete cases through it and
reported only faults that they could show. A second reading of the plan
added three cases (R1 to R3). The table keeps each case, the fix that was
taken, and the run that covers it. A case whose part is not built yet is
marked "open" and stands in the pending list of the sign-off.

Ordinary conversion
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - In phase 1 Cs2 is off, so the OTA2 feedback factor rises from 0.63 to
       0.93 and its load falls to 0.39 pF. An OTA2 with 60 degrees at 15 MHz
       in phase 2 crosses at 34 MHz in phase 1 with 38 degrees, and v2 still
       rings when the comparator fires.
     - misses the OTA2 margin while a phase-2 bench passes
     - OTA2 sized for phase 1, second pole at least three times that
       crossover
     - ota1_loop and ota2_loop run both switch states and print the lower
       margin, differential and common mode
   * - O2
     - With the switches frozen, the CMFB control node and the summing nodes
       see only capacitors, so the operating point of an AC or noise deck
       puts the outputs at a rail. Noise referred to refp reads 3.4 times
       high.
     - OTA1 margin, both CM margins and OTA1 noise unmeasurable or wrong
     - 1 GH inductors close both loops at DC in the bench only, and the
       noise source sits in series with one OTA1 gate
     - each deck prints no figure unless the output common mode and both
       summing nodes are within 10 mV of 1.5 V; known answer of 10 kOhm at
       the gate, 12.9 nV/rtHz
   * - O3
     - From ss_cold to ff_hot every overdrive mirrored from the beta
       multiplier grows 1.7 to 2.2 times, so a 0.5 V low-side stack becomes
       0.87 to 1.08 V and OTA1 leaves saturation on every -3 dBFS peak.
     - misses SNDR at ff_hot, risks the DC error there
     - low side at most 0.6 V at ff_hot, cascode gates from a replica that
       tracks the saturation voltage
     - ota1_gain sweeps OTA1 gain against output level at every corner
       (75.7 dB at 0.8 V per side at ff_hot), and the budget bench feeds
       that curve to the model: distortion alone 140 dB and peak SNDR
       93.1 dB at ff_hot (extracted OTA1)
   * - O4
     - The settling basis said 20 time constants in 110 ns, where a 25 MHz
       crossover gives 17.
     - minor
     - figure corrected; the budget derives the crossover from the settling
       allocation
     - the budget's known-answer tests

Limits and mode changes
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With dvdd at 1.08 V against avdd at 3.6 V and ss MOS, the hv NMOS
       pull-down of the up-shifter has the least overdrive while the
       cross-coupled PMOS has the most, so the shifter fails to flip or
       slows past the non-overlap gap.
     - breaks the clock path at a legal crossing
     - pull-downs sized for that crossing with at least twice the PMOS
       current
     - the lvlup bench at that crossing, run once outside CI
   * - L2
     - The sequencer starts with en high and every flop unknown, so pd, rst
       and valid stay unknown.
     - fails the reset test, can flag bad data
     - rst_n port, asynchronous reset, two-flop synchronizer, unreachable
       states decode to power-down
     - seq_bench starts with en high and every flop unknown, asserts rst_n
       and counts outputs unknown after reset (seq_reset_unknowns), and
       forces each unreachable count, which must read power-down, on the
       RTL and the gate netlist
   * - L3
     - Each flop that sees clk in power-down costs about 0.1 uA, so ten
       flops take most of the 2 uA.
     - misses the power-down current
     - a clock gate fed by the synchronized en, power-down split between
       avdd leakage, dvdd switching and margin
     - pd_current_ua at every corner and at -20 and 85 C in CI, on sdm with
       the sequencer's gate netlist, so that its synchronizer flops and
       clock gate draw their real current (0.28 uA at tt and 85 C in a run
       outside CI, of which 0.28 uA from dvdd)
   * - L4
     - With avdd up and dvdd at 0 V the pd shifter keeps whichever state it
       powered up in. If that state reads pd = 0, the core draws 0.7 mA.
     - breaks power-down in a legal supply order
     - the pd shifter settles to power-down when dvdd is absent
     - the lvlup bench with dvdd at 0 V
   * - L5
     - rst was held 8 cycles (1.95 us) while wake-up may take 2 us.
     - corrupts the first samples at a corner that meets wake-up
     - rst held 10 cycles, valid at cycle 12
     - seq_bench checks rst low from cycle 10 and valid high from cycle 12
       of the gated clock against its reference model, for en rising at
       five phases of clk; the dc bench on sdm writes no bits, so its run
       fails, unless rst falls at cycle 10 and valid rises at cycle 12
   * - R2
     - Wake-up counted from pd leaves out the synchronizer. If en rises just
       after a clk edge, pd falls almost three cycles (0.73 us) later.
     - a macro that settles 1.7 us after pd needs 2.4 us from en
     - wake-up is counted from en, placed just after a clk edge
     - the wakeup bench on sdm, timed from en placed 2 ns after a clk
       edge, with pd released by en (review of the asynchronous pd
       release below)
   * - R3
     - With dvdd up first, the sequencer can raise valid before avdd is
       there, so the core leaves reset unbiased and unpreset.
     - valid high while dout is meaningless
     - en must stay low until both avdd and dvdd are in range
     - the port table of the README and Power-up and wake-up in the
       datasheet

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The 256-bit average moves in steps of 0.39% of FS, and at +0.3 V the
       ideal loop already errs by 0.16%, so -2.8 mV of offset fails while
       +10 mV passes.
     - the DC row says little about the circuit
     - the bench input moves to +0.15 V, OTA1 offset gets 2.5 mV at 3 sigma
       and charge injection 1 mV, and the bench prints the sinc2 error
     - the dc bench prints error_pct_fs, ones and sinc2_error_pct_fs;
       dc_error_mismatch runs four seeds
   * - B2
     - kT/C at 85 C with the capacitor 10% low is 8.6e-11 V^2, not 7.7e-11.
     - costs margin
     - budget rebuilt, total 2.8e-10 V^2
     - the budget's known-answer tests for kT/C and quantization
   * - B3
     - The power-down figure needs the flop count.
     - covered by L3
     - as L3
     - as L3
   * - B4
     - Three dc corners, four mismatch seeds and the other benches fill the
       CI time.
     - CI may pass 30 minutes
     - the dc run is held to 10 CPU minutes at one corner, faults go on
       short benches
     - CI prints its wall time; the dc CPU time is in the design notes.
       Open: the dc run on sdm takes 55 to 58 CPU minutes with seven
       side by side at reltol 1e-3 and trtol 10 (CI run of commit
       45377e4, int2_core and the comparator extracted), so CI takes 70
       minutes on 8 cores and would take about four hours on 2 cores
   * - R1
     - The high side of the output stack is sized only at 3.6 V. At ff,
       85 C and 3.0 V, a stack that needs 0.85 to 1.1 V leaves OTA1's
       linear range above 1.9 to 2.15 V.
     - a -3 dBFS tone distorts at a legal crossing
     - high side sized for at most 0.7 V at ff, 85 C and 3.0 V
     - ota1_gain at ff, 85 C and 3.0 V keeps 74.5 dB at 0.8 V per side
       on the extracted OTA1, and the budget bench at that crossing, run
       once outside CI, gives a peak SNDR of 92.8 dB with distortion alone
       at 139 dB

Review of the first cut
-----------------------

The first cut was read as a whole by one reviewer who had no part in it:
every leaf netlist, sdm_core, every bench, the budget and the documents,
with a wake-up run that released rst, a waveform run of the settling
bench and a 30-cycle profile of the dc run. The topology was found sound,
and the faults were in what the benches showed and in the run time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The wakeup bench held rst high, so the CMFB never took control and
       the control nodes were not saved. Released at cycle 14, the output
       common modes stepped by -34 and -46 mV at ff_hot and ran 21 and
       35 mV under vcm, so the row failed at every corner when judged
       against running values.
     - the wake-up row failed unseen
     - the bench releases rst ten cycles after pd and judges bias, vcm, both
       output common modes and both control nodes against their running
       values; the CMFB switches on the control-node side are single
       0.5 um PMOS, the output reset switches are 4 and 8 um, the cmc
       track is shielded from the output tracks in the OTA1 layout, the
       sense capacitors are three times larger (600 and 300 fF), and the
       cmref diode carries 40 uA, so that the release of rst moves each
       output common mode by about the cmref replica error
     - wake_us at every corner on the extracted OTA1: 1.46 us at tt and
       ss_cold, 1.22 us at ff_hot, and 1.46 us at every crossing of the
       ranges (Crossings of the ranges), with release steps of 14.5 mV at most
       (ff, 85 C, 3.0 V)
   * - W2
     - vcm carried the sampling and CMFB capacitors and the reset current
       through a 10 kOhm divider, settled 1.22 us after pd at ss_cold, and
       the cell benches loaded vcm and the bias lines with a fraction of
       their real load.
     - the wake-up row without margin
     - the divider is 2.5 kOhm (100 uA from refp) with an 80 um switch;
       the ib1 line carries 20 uA to settle its gates; the cell-alone vcm
       and bias wake-up benches are removed, because the wakeup bench
       loads both cells with their real next stages
     - wake_us with its margin printed: 27% at tt, ss_cold and every
       crossing, 39% at ff_hot
   * - W3
     - The clock lines of sdm_core carried no wire load, and the
       non-overlap bench loaded them unlike sdm_core and sensed phase 2 on
       an unloaded line while the DAC lines switched later.
     - the gap figure was optimistic
     - every clock and DAC line has a wire estimate from its route length;
       the bench hangs the real gate list on each line; the phase-2
       feedback is a NAND of p2db and both DAC lines
     - clk_gap_12_ns and clk_gap_21_ns at every corner, 3.70 ns worst at
       ff and -20 C outside CI
   * - W4
     - The settling bench read its final value 1 ns before the end of a
       110 ns phase.
     - minor
     - phase 2 lasts 1 us and the final value is read at its end
     - ota1_settle_ns, on the extracted OTA1 in both configurations
   * - W5
     - The dc run took 45 CPU minutes, so CI took 45 minutes and would
       pass its 120-minute limit on a 2-core machine.
     - every later run adds to a CI that misses its aim
     - open: a second round of attempts (reltol, a bound on the step, the
       reference inductors, Newton limits) found no setting that keeps
       every run and reaches 15 minutes; a third round on the top level
       found that any XSPICE instance about doubles the time points, while
       the sequencer's gate netlist stops with a collapsed time step; a
       fourth round found the cause, ngspice cutting trtol to 1 for any
       XSPICE instance, and the decks now keep the default of 7, so the
       co-simulated run costs about as much as the sdm_core run did
       (4218 to 4473 CPU s in the CI run of commit eec3ffb)
     - the analysis time of each dc run, printed by CI; the design notes
   * - W6
     - The recorded one-period sine came from an earlier state of the
       circuit.
     - the recorded figure is stale
     - make sine on the final circuit (commit a312c1a, with the
       segmented clk of V3) ran its 1024 cycles to the end: 512 ones, as
       the ideal loop, sinc2 difference 0.176 %FS rms and 0.391 %FS peak,
       13,408 CPU s (design notes, Sine on the final circuit with the
       segmented clk); the earlier runs stopped at cycle 166 and, with
       1 aF on every node, at cycle 976
     - make sine, outside CI, on the circuit that CI signed off
   * - W7
     - No cell bench ran in CI.
     - a cell could drift past its target with CI green
     - each cell bench has a row at the budget's target: OTA1 gain at rest
       and at 0.8 V per side, OTA1 and comparator offsets over 16 samples,
       comparator decision and hysteresis, both shifters, the non-overlap
       gap, the vcm kick and the bias swing
     - those rows at every corner in CI

Review of the asynchronous pd release
-------------------------------------

With pd released at cycle 0 of the gated clock, the synchronizer's two to
three clk periods (up to 0.73 us) add to the 1.46 us that the core takes
to settle after pd, so wake-up from en would take about 2.19 us. pd is
therefore released as soon as en and rst_n are both high, through one gate
that a fault flop can hold high, while rst and valid stay on the gated
clock at cycles 10 and 12. The change was reviewed before it was built by
one reviewer who read only the specification and the plan, and who found
the asynchronous release itself sound (en glitches, en falling in reset or
conversion, rst_n against en, dvdd absent, power-down current,
metastability and the pd gate's hazards gave no fault). The cases below
were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A fault flag without a reset that powers up at 1 holds pd high until
       cycle 0, 2.19 us after en, and leaves pd unknown in Icarus until
       then. A flag that is not held lets a clamped counter drop pd for one
       cycle and rise again with rst released and valid high.
     - medium
     - the fault flop is reset with the counter while en or rst_n is low,
       stays set once an unreachable count is seen, and holds pd, rst and
       valid at power-down until en or rst_n falls
     - seq_bench forces each unreachable count and starts from unknown
       flops (seq_bench_failures, seq_reset_unknowns)
   * - A2
     - A low pulse of en of a few ns in conversion now reaches the bias,
       its start-up, vcmgen and the CMFB preset as a pd pulse of the same
       width, where the synchronous release held pd high for at least two
       periods.
     - medium (gap in the tests)
     - none in the logic, because the circuit recovers: the pulse resets
       the sequencer at once, and the rise of en that ends it starts a
       whole wake-up, with the bias, vcm and the CMFB nodes back in their
       bands before rst is released again
     - en_pulse at every corner (5 ns low pulse of en two cycles after
       valid; row en_pulse_wake_us, at most 2 us from the rise of en that
       ends the pulse, with rst at cycle 10 and valid at 12 of the
       restarted clock); pulses at other instants or of other widths are
       not run
   * - A3
     - The sdm_core wakeup bench clocked the core from the fall of pd, while
       in sdm the gated clock starts two to three periods later.
     - medium
     - wakeup, pd, power and dc run on sdm with the sequencer, en 2 ns after
       a clk edge
     - wakeup at every corner; en just before a clk edge is not run
   * - A4
     - The release of rst moves the OTA1 common mode by 14.5 mV at ff,
       85 C and avdd 3.0 V against the 15 mV band. One kick past the band
       moves wake_us past the release of rst, about 3 us after en.
     - medium (unchanged by the pd release)
     - none yet, the margin is 0.5 mV at that crossing
     - wakeup at every corner, and make crossings
   * - A5
     - The longer wakeup run adds CPU time.
     - low
     - none
     - CI wall time
   * - A6
     - The Timing section of the plan still shows pd falling at cycle 0.
     - low
     - pd falls with en, rst rises 12 to 13 periods and valid 14 to 15
       periods after en, as the datasheet gives them
     - seq_bench checks the counts at five phases of en against clk

Review of the drawn core, the model and the sequencer
-----------------------------------------------------

The landed macro, with int1_core drawn and extracted, the model, seq, sdm
at the top and the datasheet, was read as a design review by one reviewer
who had no part in it: the whole-modulator and cell decks, the int1_core,
int2_core, bias, vcmgen, lvlup and int_sw netlists, the layout script, seq
with its bench, and the model's spectrum and budget code, with two runs of
the bias cell under pd pulses at tt. The circuit, the common-centroid pair
and sinks, and the sequencer's reset were found sound.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The model read its records without a window from reset, so an
       integrator offset leaves v1 at the end unlike its start and spreads
       a flat floor over the band. On the ideal loop at -3 dBFS, 0.1 and
       1 mV of OTA1 offset read 63.1 and 72.9 dB against 99.1 dB without,
       and the budget bench fed only the nominal offsets.
     - the main figure is wrong for every real die
     - a periodic Hann window with DC in bins 0 and 1 and the tone in bins
       66 to 68; the budget bench also runs OTA1 at plus and minus 2.5 mV
       and the comparator at plus and minus 65.3 mV, alone and together,
       and sndr_db is the worst of the nine peaks
     - tests with 0.1 and 1 mV of both signs, within 1 dB of the
       offset-free figure and at their size in the DC bins, which fail on
       the old code; sndr_db at every corner
   * - V2
     - valid rose 3.66 us after en, rst being held to cycle 10 for a
       settling that ends within 0.73 us, and wake_us was read once a
       cycle, so it could not show the real settling.
     - a radio that budgets the datasheet's 2 us loses 1.7 us of every
       burst
     - rst released at cycle 2 and valid at cycle 4 (1.47 to 1.71 us after
       en), from the settling measured at every corner and crossing with
       en on both sides of a clk edge (0.733 us worst); wake-up sampled
       every 15 ns before the core's clock starts and at the end of each
       phase after it
     - rows valid_us, valid_us_before_edge, release_margin and
       release_margin_before_edge (at least 1.25) at every corner; the
       wakeup and en_pulse decks at the crossings (Crossings of the ranges)
   * - V3
     - Long decks with the sequencer can stop with a collapsed time step
       at a falling clk edge, as make sine did at cycle 166 and a dc run
       at another input did at 32.7 us.
     - any small change can turn CI red, and the recorded sine is stale
     - the stop is a NaN out of the PSP model after a wild Newton
       iterate on the floating inner nodes of the kit's stacked logic
       cells at a clk edge (design notes, NaN at a falling clk edge); 1 aF
       on every node moved the stop of one gate-netlist deck rather than
       removing it, and trtol = 1 doubled the time points, so neither was
       adopted; the clk source of every deck with the sequencer now cuts
       each 1 ns edge into ten straight pieces, each a breakpoint
       (design notes, Segmented clk adopted against the collapsed time
       step): on the dc run at tt the summary's figures stay the same to
       their digits at 0.3% more CPU time
     - the CI decks at every corner and sample; the dc deck at -0.15 V
       (tt), -0.45 V (ss_cold) and +0.6 V (ff_hot), outside CI; the
       wakeup deck at ss_cold_3v6, which stopped at 2.33 us with the plain
       clk (Crossings of the ranges); make sine to its end (W6)
   * - V4
     - Both OTAs' folding sinks carry less than the tail, so fully steered
       the rising output is pulled up by the cascode branch alone, and no
       bench printed a single-ended slew.
     - margin, and a figure that no bench printed
     - the settle benches of both OTAs print the single-ended slew of the
       rising and the falling output; every direction meets the budget's
       per-side target, so the sinks keep their sizes
     - rows ota1_slew_rise_v_us and ota1_slew_fall_v_us (19.4 V/us) and
       the OTA2 pair (19.7 V/us, new ota2_settle bench) at every corner; open: with int2_core drawn, ota2_slew_rise_v_us reads 19.23 V/us
       at ss_cold (pending list)
   * - V5
     - int1_core signed off only as open, because its settle bench also
       holds int_sw, which was not drawn.
     - the drawn cell cannot be released
     - int_sw drawn by ``layout/int_sw.tcl``, listed with its layout in
       both configurations
     - drc, lvs and ota1_settle_ns on drawn cells alone in
       signoff/int1_core.toml; both copies extracted in every
       whole-modulator bench
   * - V6
     - A 0.4 to 0.6 ns pd runt drops ib1 by 22% for 0.3 us without firing
       the start-up, and en_pulse covered only 5 ns; the fault flop
       cleared itself when the count came back into range; stale comments
       and a README paragraph.
     - low
     - a 0.5 ns runt of en in the en_pulse deck, judged as a fresh wake-up
       or as valid held with every node in its band; the fault flop holds
       until en or rst_n falls; comments and README corrected
     - rows en_runt_wake_us and en_runt_valid_us at every corner (the runt
       resets the sequencer at every corner run); seq_bench forces an
       unreachable count and then a reachable one
   * - V7
     - The gain benches read the gain from micro-volt differences of a DC
       sweep, so one mismatch sample printed 65.3 dB against 80.2 dB from
       an AC point, and the model once took OTA2 at 38.7 dB.
     - the gain rows and the distortion term rest on solver noise
     - the gain at 37 output levels from an AC point at 1 Hz at each
       operating point, the model's curve integrated from it, and a run
       whose operating point needed the transient fallback fails
     - ota1_gain_rest_db and ota1_gain_swing_db at every corner, the 16
       mismatch samples of ota1_offset_mv, the dc and budget benches
   * - V8
     - The comparator bench read hysteresis and offset to one 0.625 mV
       step of its ramp, and a missed decision read -25 mV rather than
       failing.
     - low
     - each trip point found by twelve bisection steps (12.2 uV) after a
       known decision, and a missed or unclear decision fails the run
     - cmp_hyst_mv and cmp_offset_mv (16 samples) at every corner
   * - V9
     - The phase-2 delay line of clkgen, six L = 2 um stages, edged in
       1.2 ns against 0.46 ns for the phase lines, so between clk edges
       the step grew to 0.5 ns and then took a1, p1 and the comparator
       through their edges whole; the reproduction at reltol 1e-3 and
       trtol 20 still stopped at 3.92 us on a NaN inside PSP 103.
     - runs stop, or the whole-modulator decks stay at reltol 1e-4
     - both non-overlap lines rebuilt as 30 stages of L 0.8 um and the
       spacing lines as eight, drivers of the heavier nodes widened; the
       avdd ramp drawn in 10 ns pieces; the whole-modulator decks at
       reltol 1e-3 and trtol 10 (design notes, Slow edges inside the
       delay lines; DC bench run time, fifth round)
     - clk_internal_edge_ratio (at most 1) and both gaps at every corner,
       on the extracted clkgen, and at the six crossings; the 30-cycle
       cut ten times a corner and at four mismatch samples; open: with
       clkgen extracted the cut still stops at ff_hot
       (sdm_clkgen_layout)
   * - V10
     - The datasheet's DC rows named no input; at other inputs the plain
       256-bit average errs by up to 0.822 %FS.
     - low
     - rows name +0.15 V and the bits read; the model's full-range figures
       stated
     - model.transfer over -1.0 to +1.0 V

The lock's three dc_error rows held only a maximum on a signed figure, so
an error of -0.86 %FS would have passed. The rows now hold a minimum of
-0.5 %FS as well.
