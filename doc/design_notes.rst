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

Slew of the starved side
   With the pair fully steered, one folding node gets the whole tail
   (160 uA in OTA1) against a 120 uA sink, so its cascode turns off and
   the rising output is pulled up by the cascode branch alone. The settle
   benches now print the single-ended slew of each output, the steepest
   5 ns slope after the charge-sharing kick of the closing switches
   (``benches/slew.py``), against the budget's 19.4 V/us per side for
   OTA1 and 19.7 V/us for OTA2 (``signoff sim signoff/sdm.toml
   ota1_settle`` and ``ota2_settle``, commit ad1e061). OTA1 rises at
   20.6, 20.9 and 21.8 V/us at ss_cold, tt and ff_hot and falls at 21.9,
   24.6 and 27.4 V/us. OTA2 rises at 21.4 and 22.5 V/us at ss_cold and tt.
   Every direction meets its target, so the sinks keep their sizes. The
   rising side of OTA1 has 6% of margin at ss_cold.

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

Hysteresis read to one ramp step
   The hysteresis bench ramped the input by 0.625 mV a decision, so it
   printed 0.648 mV of hysteresis and 0.302 mV of offset at every corner,
   one step and half a step, and a missed decision left a stale -25 mV.
   The bench now finds each trip point by twelve bisection steps over
   plus or minus 25 mV, 12.2 uV apiece, each a short run whose first
   cycle takes an input 50 mV past the trip so that the decision under
   test follows a known one. It prints the largest hysteresis that the
   decisions allow, and fails where a decision is not within 20% of avdd
   of a rail
   or the comparator does not decide both ways inside the range. At tt
   the hysteresis is 0 within that step and the offset 0.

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
   the comparator regenerates and the sampling switches close. The ramp
   failures came back at the same instant with reltol = 1e-4: with both
   supplies rising together, the clk shifter fights its power-down default
   while dvdd is near the NMOS threshold. The benches now bring dvdd up
   first, then avdd in 500 ns, and start the clock after the ramp.

   The failures near the clock edges were traced further. With ngspice's
   debug output on, the failing step reports avdd as NaN, and a trap on
   invalid floating-point operations stops inside the PSP 103 model on a
   logarithm of a negative number. Newton takes a wild iterate after a
   large step through an edge, one device (the OTA2 CMFB source during the
   supply ramp in one run, the last stage of the clkgen delay line in
   another) returns NaN, and no shorter step recovers. In runs that pass,
   the model never takes such a logarithm. With reltol = 1e-3 the 256-cycle
   DC run failed at one corner or more with every variant tried: trap and
   gear, itl4 = 100, abstol = 1e-10, gmin, rshunt of 1e9 and 1e12 Ohm,
   trtol = 1 and 2, xmu of 0.3 and 0.45, a 10 pF or 1 nF bypass at avdd,
   and 1 mOhm of source resistance. Gear at reltol = 3e-4 and trap at
   reltol = 1e-3 with trtol = 2 passed 100 cycles at all three corners but
   save no time over gear at 1e-4, so the sign-off options stay at gear
   with reltol = 1e-4.

Power-down current below zero
   At ss_cold and -20 C the avdd part of the power-down current read
   -0.4 nA at every reltol from 1e-3 to 1e-5, so it is a real current that
   the reference and the input return through avdd, not integration error.
   The pd bench counts each supply by magnitude, so such a current adds
   to the figure instead of cancelling leakage.

DC bench CPU time
   With reltol = 1e-3 the DC bench took 1173 CPU seconds at tt, but that
   setting loses runs to the NaN failure above. With gear and
   reltol = 1e-4 it took 43 to 52 CPU minutes at tt, at ff_hot and for
   each mismatch seed, and over 98 minutes at ss_cold. About four fifths of
   the time is device evaluation. A cycle takes 280 time points at
   reltol = 1e-3 and 1100 at 1e-4, most of them in the first 6 ns after
   each clock edge.

   Three attempts were made on the CPU time. Reltol = 1e-3 with the
   variants listed above is fast but not reliable. Gear at reltol = 3e-4,
   and trap at reltol = 1e-3 with trtol = 2, are reliable over 100 cycles
   but take as many Newton iterations as gear at 1e-4. Gear at
   reltol = 1e-4 with trtol = 20 and chgtol = 1e-13, which cut the time
   points of a 12-cycle run by a third, lost the DC run at tt to the same
   NaN failure 2.2 us into the run. The slow ss_cold
   runs were traced to the linear solver: with the same iteration count,
   Sparse 1.3 took 77 s to factor the matrix of an 8-cycle run at -20 C
   against 7 s at 27 C, while KLU took 3.4 s at both. The whole-modulator
   decks now select KLU (the .noise decks keep Sparse, because KLU breaks
   .noise). In the clean-clone CI run with KLU, every DC run, ss_cold
   included, took about 45 CPU minutes with seven running at once, and the
   whole CI run took 2727 s. This still misses the 10-minute
   allocation and the 30-minute aim of CI, and stands in the pending list.

OTA1 layout
-----------

The integrator core is drawn by ``layout/int1_core.tcl`` with the kit's
Magic device generators, and ``make layout`` writes it to
``build/layout``. Devices stand in rows inside guard rings (a ptap ring
on avss around the NMOS, an ntap ring on tail around the input pair and
one on avdd around the other PMOS). Every source and drain strip runs
down on Metal2 to a Metal3 track in the channel below its row, every
gate runs up to a track in the channel above, and the tracks of one net
meet on a Metal4 spine left of the rings. The input pair is common
centroid over two rows of 18.75 um finger pairs that share their drain,
with a dummy at each end, the sinks are common centroid over two rows,
and the PMOS loads and cascodes are interdigitated. Cs and Ci are 12.9 um cap_cmim units
(four and eight a side, 1.007 and 2.013 pF) in mirrored columns, and
the schematic carries the same units so that LVS compares like with
like. The cell measures about 219 by 358 um, 78,420 um2 as signoff
reports it, with the CMFB switches, the cmc shield, the larger input
pair and the larger sense capacitors of the later entries below.

Sink fingers off the grid
   The first schematic gave MSp and MSn 119 um in 12 fingers, which is
   9.9167 um a finger and no multiple of 10 nm, so the layout drew
   9.92 um fingers, 0.03% wide, inside the 1% that LVS allows. The 6 um
   sinks of the offset fix below were trimmed in whole fingers of
   14.4 um, so the schematic and the layout now carry the same width.

Latch-up tie distance
   The first floorplan failed LU.a and LU.b (38 places), because devices
   in the middle of a region lay more than 20 um from the guard ring.
   A 1 um tap strip now crosses every inner channel and joins the ring,
   so each device is within about one row height of a tie.

Settling slower on the extracted netlist
   With the extracted int1_core, OTA1 settled in 74.0 ns at ss_cold
   against 53.7 ns for the same schematic (int1_core.toml, ss_cold,
   schematic with the capacitor units and no wire estimates). Without
   the wiring capacitance the extracted netlist gave 51.9 ns, and
   removing only that of foldp and foldn gave 56.4 ns, so the fold nodes
   (141 and 131 fF of wiring, 35 fF of it between the two) set the loss.
   Three changes brought foldp to 89 fF and foldn to 81 fF (14 fF
   between them): the two fold tracks are kept
   apart by an avss track, their spines sit nearest the rings at 2 um
   pitch with avss between them, and the device strips carry Metal1 only
   and take their Via1 at the lower end instead of a Metal2 strip over
   the whole finger. The extracted figure is now 71.2 ns at ss_cold,
   64.3 ns at tt and 59.7 ns at ff_hot (``signoff run
   signoff/int1_core.toml``), against the 100 ns limit.

Extracted OTA1 in the modulator configuration
   With int1_core drawn, ``signoff sim signoff/sdm.toml`` gives
   71.2 ns settling at ss_cold, 84.8 degrees of phase margin (85.2 in
   common mode) at ff_hot and 35.9 nV/rtHz of input noise at 8 kHz at
   ff_hot, all on the extracted int1_core with int_sw still from its
   schematic. The phase margin was 86.2 degrees and the noise
   36.5 nV/rtHz on the schematic with wire estimates.

Switch layout
-------------

The integrator switches (int_sw) are drawn by ``layout/int_sw.tcl`` with
the same device generators and wiring scheme as int1_core, and
``make layout`` writes ``build/layout/int_sw.mag`` beside
``int1_core.mag``. The 24 devices stand in six rows, one for each
function: input sampling (S1) at the bottom, then top plate to vcm (S2),
top plate to the summing node (S3), the two DAC switches (S4 and S5) and
the reset across Ci (S6). In each row the transmission gate of the P path
lies left of the axis and that of the N path right of it, as mirror
images, with the PMOS (8/0.45 um) on the outside and the NMOS
(4/0.45 um) beside it. Each PMOS column has its own ntap ring on avdd,
the two NMOS columns share a ptap ring on avss, and a Metal3 strap along
the top joins the two avdd rings, with one along the bottom for avss.

Strips run down on Metal2 to Metal3 tracks under their row and gates run
up to tracks over it. Nets of the P path leave the cell on the left edge
and nets of the N path on the right, while vcm and the clock lines cross
the full width. Every port is labelled on its track at the edge. bpp,
tpp, sump and refp meet on Metal4 spines left of the rings, and bpn, tpn,
sumn and refn on the right. p2d and p2db carry no device in the
schematic, so each is only a short labelled stub. The cell measures
45.12 by 94.64 um, 4,270 um2 as signoff reports it, and the extraction
gives 13.8 fF on each summing node and 12.5 fF on each top plate, the
same on both sides. The schematic carries no wire estimates, so it is
unchanged.

With int_sw extracted, OTA1 settling moves by at most 0.1 ns.

=========  =======================  ===================
Corner     int_sw from schematic    int_sw extracted
=========  =======================  ===================
tt         76.65 ns                 76.73 ns
ss_cold    80.72 ns                 80.82 ns
ff_hot     70.76 ns                 70.80 ns
=========  =======================  ===================

int1_core is extracted in both columns. The extracted figures come from
``signoff sim signoff/int1_core.toml ota1_settle --corner CORNER
--samples 0`` on commit 6348302, the others from ``signoff sim
signoff/sdm.toml ota1_settle --corner tt,ss_cold,ff_hot --samples 0`` on
the same commit, before signoff/sdm.toml listed the int_sw layout.

In the wakeup bench at tt (``signoff sim signoff/sdm.toml wakeup --corner
tt --samples 0``), wake_us reads 0.727 us with int_sw from its schematic
and with both copies extracted (commit 692b569). The largest move of the
OTA1 output common mode after the release of rst grows from 2.4 to
4.2 mV, inside the 15 mV band. ngspice took 287.0 and 266.7 s of
analysis for the two runs, with 21,717 and 21,793 accepted time points,
so the extraction adds no measurable run time.

Reference lines not symmetric
   In the first cut, the S5 row took refp on a track that ran from its
   spine on the left across the whole P half to the strips of the N path,
   and refn on the track above it from the right. bpp then had 6.10 fF to
   refp and 1.20 fF to refn, and bpn 4.65 fF to refn and 2.21 fF to refp.
   The two lines now cross at the axis, refp with a Metal4 jog and refn
   with a Metal2 jog. Each line passes its own half on the lower track and
   takes the strips of the other half on the upper one, which gives
   6.08 and 1.11 fF on bpp and 6.11 and 1.08 fF on bpn.

Via2 at the corners of the Metal2 jog
   The Metal2 jog of the crossing ended flush with its Via2 at two
   corners, which failed V2.c1 (Metal2 endcap over Via2). The jog now
   extends 0.05 um past each via.

OTA2 layout
-----------

OTA2 with its CMFB and integrator capacitors (int2_core) is drawn by
``layout/int2_core.tcl`` in the same way as int1_core, and ``make layout``
writes ``build/layout/int2_core.mag`` beside the other two cells. The
NMOS rows (CMFB switches, bias, sinks) stand in a ptap ring on avss, the
input pair in an ntap ring on tail, and the PMOS rows (cascodes, top
sources with the tail, bias, CMFB switches) in an ntap ring on avdd. The
input pair is a two-by-two common centroid of 10 um finger pairs that
share their drain, crossed over two rows with a dummy at each end of each
row. The sinks (three fingers a half, with a dummy at each end), the NMOS
and PMOS cascodes and the top sources are each split in halves and
interdigitated ABBA. The CMFB switches of the N side mirror those of the
P side about the reset switch SRCp.

Cs and Ci are 12.9 um cap_cmim units (four and eight a side), and the
schematic carries the same units. The capacitors stand in two tiers above
the PMOS ring, mirrored about one vertical axis with the P side on the
left. The lower tier holds Cs and Ci, and the upper one the sense and
refresh capacitors. Each tier has its own channel of Metal3 tracks under
it, in mirrored order, and every P track runs as far as its N twin.

Ci beyond the capacitor generator
   The schematic gave Ci as one 36.5 um cap_cmim, but the kit's Magic
   generator draws cap_cmim up to 30 um a side. Cs and Ci are now units of
   12.9 um, as in int1_core, which also matches Ci to Cs by unit count.

Capacitor row wider than the cell
   The first floorplan put all ten capacitor columns in one row, 148 um
   wide against 30 to 45 um of transistor rings, and the cell measured
   200.2 by 315.2 um. The sense and refresh capacitors now form a second
   tier over the integrator capacitors, which gives 145.4 by 339.2 um.

Plate tracks not symmetric
   In the first cut each track under the capacitors ran from its spine to
   its own column only, so the N tracks, whose columns lie further right,
   were longer: tpp had 16.9 fF of wiring against 30.1 fF on tpn, and bpp
   22.2 fF against 30.2 fF on bpn. Running each P track as far as its twin
   evened the totals but laid bpp beside sump across the array, with
   7.5 fF between them against 0.4 fF between bpn and sumn. The tracks of
   each tier now run in mirrored order (outp, sump, tpp, bpp, then bpn,
   tpn, sumn, outn), so that bpp and bpn meet at the middle and neither
   lies beside a summing node.

Output tracks not symmetric in the switch rows
   The CMFB switch rows took their tracks in the order of the devices, so
   outp lay beside vcm (23.9 fF) and outn did not (1.6 fF), and the
   outputs carried 178 and 153 fF of wiring. The switch rows now take
   their tracks in the mirrored order rbp, rap, outp, cmc, vcm, cmref,
   outn, ran, rbn, which gives 24.1 and 24.0 fF to vcm and 178.5 and
   171.7 fF in all.

The cell measures 145.4 by 339.19 um, 49,357 um2 as signoff reports it,
and is clean in DRC and LVS (``signoff run signoff/int2_core.toml --only
drc,lvs`` on commit de9eaec). The extraction gives 39.1 and 37.4 fF of
wiring on sump and sumn, 178.5 and 171.7 fF on outp and outn, 36.0 and
35.5 fF on bpp and bpn, and 45.0 and 39.3 fF on foldp and foldn. These
replace the estimates that the schematic carried (20 fF on each bottom
plate of Cs, 40 fF on each of Ci, 10 fF of summing-node wire and 20 fF of
output wire). The phase margin of OTA2 in its integrator feedback, the
lower of both switch states, is given below with int_sw extracted in
every column.

=========  =====================  =======================  ===================
Corner     Schematic, estimates   Schematic, no estimates  int2_core extracted
=========  =====================  =======================  ===================
tt         80.20 deg              78.76 deg                78.97 deg
ss_cold    79.96 deg              78.30 deg                78.71 deg
ff_hot     79.44 deg              78.11 deg                78.50 deg
=========  =====================  =======================  ===================

The extracted column comes from ``signoff sim signoff/int2_core.toml
ota2_loop --corner CORNER --samples 0`` on commit de9eaec, 15 to 38 CPU
seconds a run. The other two come from ``signoff sim signoff/sdm.toml
ota2_loop --corner CORNER --samples 0`` with signoff/sdm.toml as it was
before it listed the int2_core layout, on the schematic of commit afa3c25
(the same as that of de9eaec) and on that of the commit before it, which
still held the estimates. The extracted margin lies about 1 deg under
the estimated one and 23.5 deg above the limit. The common-mode phase
margin of the extracted cell is 62.3 deg at ss_cold, its lowest.

In the wakeup bench at tt (``signoff sim signoff/sdm.toml wakeup --corner
tt --samples 0``, commit de9eaec), wake_us reads 0.540 us with int2_core
from its schematic and 0.525 us with it extracted, and the largest move of
vcm, an output common mode or a CMFB control node after the release of rst
falls from 4.2 to 3.1 mV, inside the 15 mV band. ngspice took 176.5 and
184.2 s of analysis for the two runs, run one after the other, with 13,933
and 13,845 accepted time points, so the extracted int2_core costs about 5%
more CPU time a point. The same pair on commit afa3c25 took 155.3 and
173.8 s, so the cost lies within the spread that the load of the machine
gives. Both copies of int_sw and int1_core are extracted in both runs.

Planted OTA2 fault on the drawn cell
   The planted fault of the model (the NMOS output-reset switches of
   OTA2 on p2 instead of rst) patched only the schematic, so with
   int2_core extracted in every bench it would no longer have reached a
   simulation. Moving both switches to p2 in the layout script as well
   left rst with no device, and the script stops on a port that has no
   track. The fault now moves the P-side switch alone, in the schematic
   and in the layout script. On a faulted copy (``signoff sim
   signoff/sdm.toml budget --corner tt``, commit d043759 with the patch)
   the ota2_gain bench found no operating point, so sndr_db was not
   measured, where the same bench on the product gives 93.66 dB at tt.

OTA2 slew on the drawn cell
   In the CI run of commit 45377e4 the rising single-ended slew of OTA2
   read 19.23 V/us at ss_cold on the extracted int2_core and int_sw,
   against the budget's 19.7 V/us per side (20.81 V/us greatest, at the
   other corners). The extraction puts 178.5 and 171.7 fF of wiring on
   outp and outn, where the schematic carried 60 fF of estimates a side,
   and the rising output is pulled up by the cascode branch alone, so the
   extra load comes straight off the slew. The phase margin, which the
   drawn-cell configuration checks, stays at 78.5 deg. The cure is more
   current in the PMOS cascode branch of OTA2 or a shorter output route
   in the layout; neither is made yet, and the row stands in the pending
   list with its figure.

Comparator layout
-----------------

The comparator is drawn by ``layout/comparator.tcl`` with the same device
generators, tracks and spines as int1_core, and ``make layout`` writes
``build/layout/comparator.mag`` beside the other cells. The cell is its
own mirror image about a vertical axis, with every net of the outm side
(inp, xm, outm, sm, setb, q, n1_mid) left of the axis where its partner
(inn, xp, outp, rm, resetb, qb, n2_mid) lies right of it, and clk, tail,
avdd and avss drawn symmetric in themselves. From the bottom, a ptap ring
on avss holds the tail device on the axis, the input pair and the latch
NMOS, an ntap ring on avdd holds the latch PMOS, the four precharge
devices and the PMOS of the buffers and NAND latch, and a second ptap
ring holds the NMOS of the buffers and NAND latch.

Each matched pair (M1 and M2, M3 and M4, M5 and M6) is split into four
units and drawn over two rows, ABAB in the first and BABA in the second,
with a dummy tied to the rail at each row end. The two devices of a pair
then share one centroid, and each row maps onto itself when it is
mirrored and A and B are exchanged. The units are two 1.5/1 um fingers
for the input pair, one 0.75/0.8 um finger for the latch NMOS and one
0.5/0.6 um finger for the latch PMOS, which keeps the sizes of the
schematic. The schematic carries no wire estimates and is unchanged.

No track crosses the axis. A pair shares one track for the halves of its
own side and another for the far halves, and a net with strips or gates
on both halves (inp, xm, outm, q and their partners) has a Metal4 spine
on each side of the cell. The two spines of each such net meet in a
crossing between the lower ptap ring and the ntap ring, where the left
net jogs on Metal4 and the right net on Metal2, as in int_sw. The spines
of the buffers and NAND latch stand outside an avss spine and those of
the StrongARM inside it, at a pitch of 1.6 um. Every port is labelled on
Metal3 at its own spine, and avdd at a tie of the ntap ring. The cell
measures 72.16 by 142.46 um, 10,319 um2 as signoff reports it.

The extraction gives the same wiring capacitance on both nets of every
pair, and any coupling differs from its mirror by at most 0.06 fF.

====================  ===========  =======================
Net, each side        Wiring       Of it to the partner
====================  ===========  =======================
outm                  78.6 fF      11.7 fF
xm                    51.2 fF      5.0 fF
inp                   35.1 fF      4.6 fF
q                     38.6 fF      6.4 fF
sm                    24.9 fF      0.4 fF
setb                  22.7 fF      0.0 fF
====================  ===========  =======================

The wiring makes the decision at 1 mV about 3.7 times as slow as on the
schematic, 4.4 to 4.7 ns against 1.15 to 1.27 ns, still inside the
9.8 ns of the budget, and raises the average supply current at tt from
1.99 to 6.50 uA. Without mismatch the extracted cell trips at -0.15 mV,
against a standard deviation of 2.7 mV over the 16 samples. The
crossings are the only part of the cell that is not its own mirror
image. The offset over 16 samples is lower on the extracted cell than on
the schematic, where each device is one instance with one draw. With 16
samples a standard deviation is known to about 18%.

========================================  =======  =========  =========
Row                                       Corner   Schematic  Extracted
========================================  =======  =========  =========
Decision at 1 mV                          tt       1.16 ns    4.43 ns
Decision at 1 mV                          ss_cold  1.27 ns    4.71 ns
Decision at 1 mV                          ff_hot   1.15 ns    4.44 ns
Offset, 3 sigma over 16 samples           tt       11.09 mV   8.57 mV
Offset without mismatch                   tt       0 mV       -0.153 mV
Hysteresis                                tt       0 mV       -0.037 mV
========================================  =======  =========  =========

The figures come from ``signoff sim signoff/comparator.toml cmp_delay
--corner CORNER --samples 0 -j 1`` and ``signoff sim
signoff/comparator.toml cmp_hyst --corner tt --samples 16 -j 1`` on
commit a7134ec, on the extracted comparator and, with ``--schematic``,
on its schematic. The later commits leave the extracted netlist as it
was. Each delay run took about 8 CPU seconds on the
extracted cell and 3.6 on the schematic, and the hysteresis run with its
16 samples 307 and 132 CPU seconds. At ss_cold and ff_hot the same
hysteresis bench without mismatch (``--samples 0``, 18 CPU seconds each,
on commit a3cf9ba) reads -0.024 mV of hysteresis at both corners and an
offset of -0.146 and -0.171 mV on the extracted cell.

Offset of the first cut
   The first cut drew each matched pair as ABBA in a single row, with
   tracks that crossed the axis. ABBA maps onto itself without exchanging
   A and B, so the units of M1 sat at the row ends beside the dummies and
   those of M2 in the middle, and the two tracks of a pair lay at
   different heights. The extraction gave 40.0 fF on outm against 38.7 fF
   on outp, and 8.9 fF from xm to outm against 6.8 fF from xp to outp. At
   tt without mismatch the comparator tripped at -24.4 mV, so at 1 mV it
   made the same decision every cycle and cmp_delay measured nothing. The
   pairs now stand over two rows as ABAB over BABA and no track crosses
   the axis, as described above.

Decision slow on the extracted cell
   In the second cut the crossings lay above the ntap ring and the
   buffers and NAND latch were split between the bottom and the top
   rows, so every spine ran the height of the cell. outm carried 108 fF
   of wiring and xm 78 fF, and the decision at 1 mV took 5.70 ns at tt
   and 6.02 ns at ss_cold. The buffers and NAND latch moved into rows
   above the StrongARM, with their NMOS in a ptap ring of their own, the
   tail device into its own row under the pair, and the crossings
   between the rings. outm came down to 82 fF and xm to 52 fF, and the
   decision to 4.53 ns at ss_cold.

Upper ptap ring tied only through the substrate
   With the second ptap ring, LVS reported that the NMOS of the buffers
   reached avss only through the substrate. avss now has a spine on each
   side that joins the ties of both ptap rings.

Decision memory from the logic spines
   With the spine of qb beside that of outm, outm coupled 7.0 fF to qb
   (outp the same to q) and 4.3 fF to sm. After a 0 the comparator
   tripped at -0.385 mV and after a 1 at +0.092 mV, a hysteresis of
   -0.46 mV. With the 18 couplings between the nets of the buffers and
   NAND latch and those of the StrongARM taken out of the extracted
   netlist, both trip points fell at -0.189 mV, which places the memory
   in those couplings. The logic spines now stand outside the avss spine, which
   brings outm to qb down to 2.9 fF and the hysteresis to -0.037 mV,
   three steps of the bisection. The decision slowed from 4.53 to
   4.71 ns at ss_cold.

Clock generator layout
----------------------

The clock generator (clkgen) is drawn by ``layout/clkgen.tcl`` with the
same device generators as int1_core, and ``make layout`` writes
``build/layout/clkgen.mag`` beside the other cells. Its 224 devices stand
as P over N pairs in two rows of abutted stages, each pair one stage or
one input of a gate with a single gate net. Phase 2 lies right of a
vertical axis and phase 1 is its mirror image on the left, without the
DAC select and with one feedback inverter in place of the three-input
NAND. The top row runs outward from the axis: the input buffer (MC1 left
of the axis, MC2 right of it), the core, the early drivers, the
8-stage spacing line, the delayed drivers and, in phase 2, the DAC
select. The bottom row is flipped, with its NMOS above its PMOS, and runs
inward from the feedback gate at the outer end through the 30-stage
non-overlap line, which ends at the axis beside the core of the other
phase. Both NMOS rows share a ptap ring on avss with a tap strip between
them, each PMOS row has its own ntap ring on avdd, and Metal2 straps up
both sides join the two avdd rings.

Every gate runs on one Metal2 line from its NMOS contact to its PMOS
contact across the channel between them, and every drain strip runs on
Metal2 to a Metal3 track in that channel. The tracks are packed from the
left, NMOS-only nets (such as the stack nodes of the NANDs) nearest the
NMOS and PMOS-only nets nearest the PMOS, so that two leads under one
strip column never overlap. The script stops with an error if they
would. The drivers (MP, MQ, MR, MS, MH2, MH4, MK2 and MK4, at 6/3 and
8/4 um) are drawn in four fingers at the top edge, and each output
leaves on a 1 um Metal4 strap from its track to the top edge, where the
port is labelled. p1db, p2db, dpb and dnb also reach the feedback gate in
the bottom row on their straps, and f1d and f2d cross from the bottom row
to the other core on 0.6 um straps at the axis. clk, y and yb are
labelled on Metal4 at the top edge, avdd and avss on the ring Metal1.

The cell measures 142.98 by 24.2 um, 3,460 um2 as signoff reports it,
and is DRC and LVS clean against the schematic, which needed no change.
The extraction gives 2.8 to 2.9 fF of wiring on each node of the delay
lines, 8.4 fF on a1p and a2p, and 13.0 fF on d2, which runs from the end
of the spacing line to the DAC select. The extracted rows of clk_gap are
below, with the same runs on the schematic beside them. The wiring adds
1.0 to 1.2 ns to each gap.

=========  ========  ========  =============  ===========  ==========  ==========
Corner     gap12     gap21     Internal edge  Output edge  Edge ratio  Schematic
=========  ========  ========  =============  ===========  ==========  ==========
tt         5.88 ns   5.92 ns   0.309 ns       0.421 ns     0.735       0.634
ss_cold    6.25 ns   6.28 ns   0.366 ns       0.480 ns     0.762       0.626
ff_hot     5.83 ns   5.87 ns   0.307 ns       0.390 ns     0.789       0.674
=========  ========  ========  =============  ===========  ==========  ==========

The extracted figures come from ``signoff sim signoff/clkgen.toml clk_gap
--corner CORNER --samples 0 -j 1`` at each corner on commit c82ef81,
and the schematic column from the same command with ``--schematic``.
``clk_edges_missing`` reads 0 in every run. The slowest internal edge is
d2 at tt and ss_cold and ckb at ff_hot. The runs took 77, 164 and 59 CPU
seconds. The bench times g1_1 to g1_23 and g2_1 to g2_23 only, so the
last six nodes of each line are outside the row. A copy of the extracted
deck with those nodes added gives at most 0.293, 0.314 and 0.292 ns on
them, below the slowest node that the row times.

Driver fingers drawn with no width
   The first extraction failed LVS with a device missing a terminal in
   MP, MR, MH2 and MK2 of both phases. The script divided the driver
   widths by the four fingers in integer arithmetic, so 3 um became
   0 um fingers and 6 um became 1 um ones. The widths are now divided in
   floating point.

Gate contacts on the Metal1 and Via rules
   The generator's own gate via carries a Metal2 pad that comes within
   0.2 um of the drain lead beside it (M2.b asks for 0.21 um), so the
   gates are drawn with ``viagate 0`` and a Via1 of their own. On the
   0.21 um contact pad alone that failed M1.d (Metal1 area), V1.c and
   V1.c1 (Metal1 enclosure) and M2.c1 (Metal2 endcap). A Metal1 patch of
   0.3 by 0.46 um now covers each gate via and extends into the channel,
   and each gate line ends 0.05 um past its vias.

Edge ratio near its limit on the first extraction
   On the first drawn cell the edge ratio read 0.93 at tt (commit 23f9bc5,
   then with 24-stage lines), against 0.63 on the schematic. a1p edged in
   0.41 ns, because each driver finger had its own gate line 0.215 um
   from a drain lead over the whole channel, which gave 5.9 fF from a1p
   to p1b and 6.0 fF from a1n to p1, and the Miller effect doubled it.
   Each driver now joins its gate contacts on Metal1 and has one gate
   line, over its inner source strip and clear of its output strap. That
   left 1.6 fF and 1.5 fF, and a ratio of 0.75, 0.77 and 0.80 at tt,
   ss_cold and ff_hot (commit 900be98). Channels cut to the well rules and
   a track pitch of 0.8 um took ff_hot to 0.79.

Layout compared with an old netlist
   The delay lines were lengthened from 24 to 30 stages while the layout
   was being drawn, and the first LVS passed against the 24-stage netlist
   still in ``build/xschem``. ``signoff extract`` compares with that file
   as it stands, so ``make netlist`` must run after each schematic change.
   The script now takes the stage count from one setting, and the cell
   was drawn again with 30 stages.

Wake-up through the release of rst
----------------------------------

These figures come from the schematic, through ``signoff sim signoff/sdm.toml
wakeup --corner CORNER``, with rst released ten cycles after pd. Each node is
sampled at the end of phase 2, once a cycle.

Output common mode under vcm in conversion
   Once rst was released, the output common modes of the first cut sat 21.6
   and 36.6 mV under vcm at ff_hot (9.2 and 14.0 mV at tt), and the release
   stepped them by up to 34 mV. The frozen-switch loop benches read within
   3 mV, because they see no switch charge. The CMFB switches on the cmc and
   cmref side were transmission gates (1 um NMOS, 2 um PMOS). At 2.0 to
   2.8 V the NMOS hardly conducts, so the PMOS channel charge is never
   cancelled, and the part of it that stays on the control-node island each
   cycle, divided by CR, is the error. Those switches (SB, SD and SRC) are
   now single 0.5 um PMOS, and CR is doubled to 200 fF in int1_core and
   100 fF in int2_core. At the end of phase 1, where the CMFB samples, the
   output common modes are now within 2.6 mV of vcm at tt, ss_cold and
   ff_hot. At the end of phase 2 they sit 3.9 and 3.5 mV under vcm at tt and
   8.0 and 10.1 mV under at ff_hot. Doubling CR did not move the phase-2
   figure at ff_hot, and halving SA and SC made it worse (10.9 and 15.5 mV),
   so that part is not charge over CR. Its cause is still open.

vcm slow and pulled by the reset current
   The 10 kOhm divider carried the sampling capacitors, the CMFB capacitors
   and the reset current of both integrators, so vcm settled 1.22 us after
   pd at ss_cold and sat 19 mV low through reset at ff_hot. The divider is
   now 4 x 2.5 kOhm (100 uA from refp) with an 80 um switch, and vcm moves
   by less than 0.02 mV at the release of rst at every corner.

Output reset switches too narrow
   At ss_cold the OTA start-up current through the 1 um and 2 um reset
   switches held the output common modes 5 mV beyond vcm 0.73 us after pd,
   so cm1 missed its band by 0.4 mV for one more cycle and wake_us read
   1.70 us. The switches are now 4 um and 8 um, which gives 1.46 us.

Idle pattern read as unsettled
   The mid-scale input gives the loop a two-cycle idle pattern, which moves
   ib2 by 0.71 mV and the output common mode of OTA2 by 4 to 5 mV between
   alternate samples at ss_cold. Judged against the last sample alone, every
   other sample failed the old 0.33 mV bias band. Each sample is now judged
   against the running sample of the same parity, and the bias band is 1% of
   the current of a replica of the ib diode at that corner (1.54 mV at tt,
   1.46 mV at ss_cold, 1.67 mV at ff_hot).

=========  =======  ===================
Corner     wake_us  Margin against 2 us
=========  =======  ===================
tt         1.46 us  27%
ss_cold    1.46 us  27%
ff_hot     1.22 us  39%
=========  =======  ===================

wake_us moves in steps of one cycle (0.244 us), because the nodes are
sampled once a cycle.

Release step at fast MOS, 85 C and 3.0 V
   At the ff_hot_3v0 crossing (ff MOS, 85 C, avdd 3.0 V, typical
   passives) the release of rst stepped the output common modes by 21.2 and
   15.2 mV, so wake_us read 3.66 us. Through reset, cmc sits at cmref,
   6.4 mV away from the level that the running CMFB settles to, and the
   current that this offset pushes through the output reset switches holds
   vcm 10.5 mV off its running value. At the release the OTA moves its
   outputs until cmc reaches its running level, and that move is the offset
   multiplied by the ratio of all the capacitance on cmc to the two sense
   capacitors. The offset is a mismatch of drain voltage between the cmref
   diode and the top sources, which grows at the low supply.

   Four attempts were made, each run on the schematic with
   ``signoff sim benches/crossings.toml wakeup --corner ff_hot_3v0
   --schematic`` and ``signoff sim signoff/sdm.toml wakeup --corner
   tt,ss_cold --schematic``.

   #. A cascoded cmref replica (see Cascoded cmref replica tried and
      withdrawn) removed the offset at this
      crossing but moved it elsewhere, and was withdrawn.
   #. The output reset switches and the cmc preset switch were driven by pd
      instead of rst, so that the CMFB ran through the ten cycles of reset
      with only the integrating capacitors shorted. The release step fell to
      3.8 and 2.8 mV, but at the release of pd cmc started from avdd, the
      top sources stayed off, and both output common modes went 1.3 V
      under vcm. The switched-capacitor CMFB then recovered by half a cycle,
      so wake_us read 2.92 us at tt and ff_hot_3v0 and 3.17 us at ss_cold.
      The switches went back to rst.
   #. The sense capacitors were made three times larger (600 fF in
      int1_core, 300 fF in int2_core), which cuts the ratio above. The
      step fell to 14.7 and 13.0 mV and the crossing met its row at
      1.95 us, but tt read 1.70 us and ss_cold 1.95 us. Through reset, cmc
      now had three times the charge to move down from avdd, with the
      10 uA of the cmref diode, and the top sources stayed off for about
      400 ns, which pulled vcm 200 mV low through the reset switches.
   #. With the larger sense capacitors, the cmref diode and its sink now
      carry 40 uA (80/2 um and 40/4 um, the same density as before), so cmc
      reaches its running level within a cycle. wake_us is 1.46 us at tt,
      ss_cold and ff_hot_3v0, and at every other crossing of
      benches/crossings.toml, with release steps of 8.6 and 6.9 mV at
      ff_hot_3v0 and at most 11.3 mV (ss, -20 C, 3.6 V). This is kept. It
      costs 60 uA from avdd, about 0.2 mW at tt, and the wider sense
      capacitors widen int1_core by 17 um.

Bias line of OTA1 slowed by the longer sinks
   The sinks of the offset fix (OTA1 offset spread on the extracted cell)
   hang about 2 pF more gate on ib1, and the 40 uA cmref sink another
   120 um2, so the ib1 line missed its 1% band for one more cycle at
   ss_cold and tt. wake_us read 1.95 us at ss_cold and 1.70 us at tt
   (``signoff sim signoff/sdm.toml wakeup --corner tt,ss_cold,ff_hot``,
   extracted OTA1). The ib diode of int1_core and its copy in the bias core
   now carry 20 uA (20/4 um and 16/4 um), which doubles the conductance
   that settles the line at the same current density, and the run gives
   1.46, 1.46 and 1.22 us again. The OTA1 benches feed ib with 20 uA to
   match.

Power-down with dvdd absent at -20 C
   With dvdd held at 0 V, the pd bench read 236 uA from avdd at ff and
   -20 C and 119 uA at ss and -20 C. On the circuit just before the fix it
   read 118.7 uA at ss and -20 C and 114.2 uA at ss and 85 C. The pd
   shifter was not the cause in that bench, because it reaches avdd with
   the avdd ramp. The default of the clk shifter put clk_h at avdd, so
   clkgen held p1 high and the comparator evaluated with both inputs at
   1.0 V. The simulation keeps that balanced point, with both branches of
   the StrongARM conducting. The clk shifter now has its inputs and outputs
   swapped in sdm_core, so that without dvdd clk_h sits low and the
   comparator stays in reset, as in power-down with dvdd up.

   The shifter was too slow when dvdd falls while avdd is up and the output
   is low. lvl_pd_settle_us was 10.9 us at ss, -20 C and 3.0 V. The pull-up
   of two diodes and a PMOS gated by dvdd had to charge sb to about 1.3 V
   before the old M8 could pull sa down against M3, and near that level
   the three hv PMOS run in weak inversion. The pull-up (M5 to M7) now
   charges only a small sense node, which M8 holds at avss while dvdd is
   up. Once sense passes 0.63 to 0.81 V, M12 flips a latch of its own (M11
   to M14), and its output pulls sa down through M15 at full gate drive.
   M11 releases the latch as soon as dvdd is back. Neither latch draws
   static current, so each cell draws only the leakage of the sense path,
   at most 4.6 nA with dvdd up (ff, 85 C, 3.6 V). The old pull-up drew
   that only with its output low, so the pd row at ff_hot rises from 0.048
   to 0.057 uA. The lvl_up bench now also ramps avdd under a copy whose
   dvdd stays at 0 V, and that output reaches 0.9 of avdd within 0.2 ns of
   avdd itself at every corner (``lvl_pd_ramp_ns``).

   =======================================  ===========  ==========
   Figure                                   Before       After
   =======================================  ===========  ==========
   lvl_pd_settle_us, ss, -20 C, 3.0 V        10.93 us     0.215 us
   lvl_pd_settle_us, ss, 85 C, 3.0 V         1.21 us      0.067 us
   pd with dvdd at 0 V, ss, -20 C, 3.0 V     118.7 uA     0.0010 uA
   pd with dvdd at 0 V, ss, 85 C, 3.0 V      114.2 uA     0.0033 uA
   pd with dvdd at 0 V, ff, -20 C, 3.6 V     0.0011 uA    0.0026 uA
   pd with dvdd at 0 V, ff, 85 C, 3.6 V      0.0059 uA    0.0082 uA
   pd row, ff_hot, 85 C                      0.048 uA     0.057 uA
   lvl_delay_ns, ss_cold                     1.48 ns      1.57 ns
   =======================================  ===========  ==========

   The settling figures come from ``signoff sim benches/crossings.toml
   lvl_up --corner ss_cold_bcs,ff_hot_wcs --at temp=-20,85 --at
   vdd=3.0,3.6``, where the other six cases settle within 0.037 us. The
   pd figures come from ``signoff sim benches/crossings.toml pd`` at
   ss_cold_nodvdd and ff_hot_nodvdd and from ``signoff sim
   signoff/sdm.toml pd``, with the extracted int1_core, and the delay
   from ``signoff sim signoff/sdm.toml lvl_up``. The shifter has no
   layout, so every shifter figure is from its schematic.

   The ss run at 85 C that stopped with a time step too small at 243 ns did
   so on the circuit before the clock-line wire loads, and that run
   finishes on the later circuit with the old shifter. At the failing step
   avdd stood at 0.86 V in its ramp, the three shifter latches sat
   undecided with sa and sb near 0.4 V, the comparator outputs were
   balanced, and every node moved by less than 0.1 V a step. On that older
   circuit the run finishes with the new shifter, and also with the old
   shifter and the 9 fF wire load on clk_h alone. No fault of the shifter
   was found, and the stop belongs with the collapse described under Time
   step collapsing at avdd.

Release of rst and valid
------------------------

rst was released at cycle 10 of the gated clock and valid raised at
cycle 12, so valid came 3.66 us after en while every node had settled
within 0.73 us. The counts are now set from the settling S, measured from
the rise of en: bias currents, vcm, both output common modes and both
CMFB control nodes, each within its band of its running value (1% of the
bias current, 15 mV on the others). rst must not be released before
1.25 S with en on either side of a clk edge, and valid rises two cycles
after the release.

Settling read once a cycle
   The wakeup bench sampled each node at the end of phase 2 only, so
   wake_us could read only 0.24, 0.49 or 0.73 us after en and did not move
   with the real settling. A first finer reading, eight points a cycle
   against the running value at the same phase, found the reset state
   itself unsettled up to the release: 15 ns after each clk edge the
   switching kick on the ib lines and the output common modes in reset
   differs in shape from the kick in conversion, by up to 6.6 bands on
   ib2 at ss_cold and 40 mV on cm1. The reader (``benches/wake.py``) now
   samples every 15 ns until the first gated edge, while the core is not
   switching, and at the end of each phase, 3 ns before the clk edge,
   from then on, each point against the running value at the end of the
   same phase and cycle parity.

Settling against the en phase
   With rst held for 10 cycles (circuit of commit 696d5dc, the wakeup
   bench and reader of commit 719c8b2, ``signoff sim`` of the wakeup bench
   with ``--at en_delay=-3n`` for en 3 ns before a clk edge), S was:

   ==============  ===============  ================
   Corner          en 2 ns after    en 3 ns before
   ==============  ===============  ================
   tt              0.540 us         0.611 us
   ss_cold         0.645 us         0.733 us
   ff_hot          0.450 us         0.450 us
   ss_cold_3v6     0.555 us         0.611 us
   ss_hot_3v6      0.510 us         0.611 us
   ff_cold_3v0     0.570 us         0.611 us
   ff_hot_3v0      0.525 us         0.611 us
   ff_hot_wcs      0.525 us         0.611 us
   ss_cold_bcs     0.540 us         0.611 us
   ==============  ===============  ================

   With en just before an edge the core's clock starts 0.49 us after en,
   so most of these figures are the first end-of-phase point. The worst,
   0.733 us at ss_cold, asks for the release at 0.92 us or later. Cycle 2
   comes 4 to 5 clk periods after en (0.98 to 1.22 us), which holds
   1.34 times S there, so rst is now released at cycle 2 and valid raised
   at cycle 4, 1.47 to 1.71 us after en. Cycle 1 would give 0.73 us and
   fail. The counter is three bits wide and saturates at 4.

Release step at ff, 85 C and 3.0 V
   At the ff_hot_3v0 crossing the release of rst at cycle 10 stepped the
   OTA1 output common mode 15.5 mV from its running value at the end of
   phase 2 one cycle later, against the 15 mV band, so wake_us read
   3.54 us (3.30 us with en before the edge). With rst released at cycle 2
   and both int_sw copies extracted (circuit of commit 40a90f6) the step
   is 13.6 mV and wake_us 0.525 us, and 14.2 mV with en before the edge.
   The margin at that crossing is 0.8 mV.

Fault flop cleared by the counter
   The fault flop was loaded with the unreachable decode at each edge, so
   a count pushed back into range by an upset cleared it after one cycle
   and let rst and valid follow the counter with no fresh reset. The flop
   now holds until en or rst_n falls, and it also holds rst and valid at
   power-down. seq_tb forces each unreachable count for one gated edge and
   then a reachable one, and failed on the old RTL at its first check
   (pd low where the reference holds it high).

DC bench run time, second round
-------------------------------

Every figure below comes from the schematic before the clock-line wire
loads were added, on a 30-cycle cut of the dc deck (14 cycles of reset,
16 of conversion, 30.5 cycles simulated) with ``rusage all``, run through
``signoff sim`` with KLU. Accepted and rejected points are counted per
simulated cycle, Newton iterations over the whole cut. A full run takes
about 8.9 times the CPU time of the cut.

=====================================  ========  ========  =========  =======  ===========
Setting (gear)                         Accepted  Rejected  Newton     CPU s    Bits
=====================================  ========  ========  =========  =======  ===========
reltol 1e-4, tt                        1032      462       158901     298      reference
reltol 1e-4, ss_cold                   1043      466       159987     359      same
reltol 3e-4, tt                        656       278       104312     228      same
reltol 1e-3, tt                        366       146       64706      121      same
reltol 1e-3, itl4 = 25, tt             366       146       64706      126      same
reltol 1e-3, ss_cold                   367       146       63516      141      same
reltol 1e-3, tmax 2 ns, tt             424       145       69420      125      same
reltol 1e-3, tmax 1 ns, tt             525       144       76050      164      same count
reltol 1e-3, no 5 nH, tt               302       115       56237      121      same count
reltol 1e-3, trtol 20, tt              -         -         -          -        stopped at 1.48 us, time step too small
reltol 1e-3, trtol 20, tmax 2 ns, tt   -         -         -          -        stopped at 5.39 us
reltol 1e-3, trtol 20, tmax 1 ns, tt   -         -         -          -        stopped at 2.70 us
reltol 1e-3, trtol 20, no 5 nH, tt     -         -         -          -        stopped at 5.76 us
=====================================  ========  ========  =========  =======  ===========

"Same" means the same 16 bits as the reference at tt. "Same count" means
the same number of ones, with the first four bits after reset in another
order. Over the cut, v1 peaks within 1.6 mV of the reference at tt, and
within 1.2 mV of the ss_cold run at reltol = 1e-4, in every run that
finished. Without an upper bound the step is already limited to 5 ns, the
step argument of ``.tran``.

The rejected points are all truncation-error rejections. Raising itl4
from 10 to 25 changed neither the iteration count nor the rejections, so
no time point ever reached ten Newton iterations. The rejections follow
from the step growing by up to a factor of two at each accepted point between edges
that no source schedules.

The NaN failure can be reproduced in seconds with reltol = 1e-3 and
trtol = 20. Saving every node of the run that stopped at 1.48 us shows
its cause. The clk edge came 8 ns earlier, and phase 1 waits for the
phase-2 delay line (``f2d``), whose six L = 2 um stages switch slowly, so
the step grew to 0.5 ns. The last three accepted steps of 0.5 ns each
took ``g2_4``, ``g2_5`` and ``f2d`` through their edges, then ``a1`` from
0 to 2.7 V, ``p1`` from 0 to 2.4 V and the comparator nodes ``xp`` and
``xm`` from 3.3 to 0.85 V in single steps, and the next step returned NaN.
The failure is a fast cascade started by a slow internal edge, so a
bound on the step of 1 or 2 ns does not prevent it. All four runs with
trtol = 20 stopped about 8 ns after a clk edge (one in phase 2), with
and without the reference inductors, so the inductors are not the cause.

No option setting reached the 15-minute target. Reltol = 1e-3 is the
fastest that finishes, at about 18 CPU minutes at tt and 21 at ss_cold
for the full run, and is the setting that lost runs before. A bound on
the step costs time and leaves the failure mechanism in place. The
reference inductors cost about 13% of the Newton iterations but model
the bond wire of each reference pin, so they stay. The sign-off options
therefore stay at gear with reltol = 1e-4 and KLU for every bench.

With the clock-line wire loads and the new phase-2 feedback, the cut at
tt takes 995 accepted and 436 rejected points a cycle and 151006 Newton
iterations at reltol = 1e-4 (337 CPU s on a busier machine), and 380,
150 and 66249 at reltol = 1e-3 (138 CPU s). Both give the reference bits,
with v1 peaks of 0.9987 and 1.0011 V, so reltol = 1e-3 moves the peak by
2.4 mV there.

The 256-cycle reference run at tt with these options gives 147 ones,
-0.078 %FS, a sinc2 error of 0.0073 %FS and a v1 peak of 1.1736 V
(``signoff sim signoff/sdm.toml dc --corner tt --samples 0``, before the
clock-line wire loads). It took 53 CPU minutes with two other simulations
on the machine.

DC bench run time, fifth round
------------------------------

With the delay lines of clkgen rebuilt from short stages (Slow edges
inside the delay lines, under Clock lines), the reproduction that stops
in seconds was run again, and then the fastest setting was searched for on
the 30-cycle cut of the dc deck (30.5 cycles simulated, 20 bits read, the
co-simulated sequencer, ``rusage all``). The cut is composed from the
deck and netlist that signoff writes for the dc bench, and every run
carries a trap on invalid floating-point operations (an LD_PRELOAD library
that unmasks FE_INVALID and prints a backtrace), so a NaN inside the MOS
model shows even where Newton recovers. The runs shared the machine with
up to seven other simulations, so CPU seconds compare only within a
table. A full dc run simulates 8.7 times the cut.

First netlist: int1_core and both int_sw extracted, clkgen with 30-stage
lines as a schematic, tt.

======================================  =======  ========  ========  ======  =====  =========================
Setting (gear)                          CPU s    Accepted  Rejected  Newton  Traps  Bits
======================================  =======  ========  ========  ======  =====  =========================
old clkgen, reltol 1e-3, trtol 20       47       3453      623       36980   12     stopped at 3.92 us
reltol 1e-4, trtol 7                    621      42962     17132     212572  0      reference, 11 ones
reltol 1e-3, trtol 7                    285      17687     5721      88181   0      same
reltol 1e-3, trtol 20                   195      11320     2721      60933   0      same
reltol 1e-3, trtol 40                   122      7740      828       47756   0      first four moved, 11 ones
reltol 2e-3, trtol 20                   5        82        23        2742    1      stopped at 0.27 us
reltol 5e-3, trtol 20                   11       942       21        7786    2      stopped at 1.84 us
======================================  =======  ========  ========  ======  =====  =========================

The old clkgen still stops in seconds on this netlist, with the trap
inside PSP 103 at the step that fails; the new one runs the same
reproduction (reltol 1e-3, trtol 20) to the end with the trap silent and
the reference bits. v1 and v2 peaks lie within 1.7 mV of the reference
(0.8918 and -0.5993 V for v1, 0.6567 and -0.7141 V for v2). Above
reltol 1e-3 the runs stop at once, and trtol 40 moves bits.

Second netlist: int2_core and the comparator extracted as well. Here the
reproduction stopped at tt after 6 CPU s, at 237 ns of the supply ramp
("trouble with node avdd", 20 traps inside PSP 103). Saving every node
showed both 30-stage lines of clkgen near mid-rail at avdd = 0.8 V and
resolving in one step of about 3 ns. With the comparator or int2_core
taken back to its schematic the same setting passed the ramp and the cut,
and at ss_cold, ff_hot and the first mismatch sample it finished on this
netlist too, so the ramp stop is a chance event of trtol 20 at the
nominal corner.

======================================  =======  ========  ========  ======  =====  =========================
Setting (gear), tt                      CPU s    Accepted  Rejected  Newton  Traps  Bits
======================================  =======  ========  ========  ======  =====  =========================
reltol 1e-4, trtol 7                    740      42390     16997     209554  0      reference, 11 ones
reltol 1e-3, trtol 20                   6        64        18        4116    20     stopped at 0.24 us
reltol 1e-3, trtol 10                   297      15014     4055      75018   0      same
reltol 1e-3, trtol 7                    344      17508     5647      87151   0      same
reltol 5e-4, trtol 20                   292      15030     4070      76110   0      same
reltol 3e-4, trtol 20                   361      18532     6036      94854   0      same
======================================  =======  ========  ========  ======  =====  =========================

Reltol 1e-3 with trtol 10 is the fastest setting on this netlist that
finished with the reference bits. On it the cut ran ten times at tt with
the rise of en moved by 0, 20, ... 180 ns, and five times at ss_cold, all
to the end with the trap silent and the reference bits; the peaks moved
by at most 0.9 mV from the reference runs at reltol 1e-4 (v2 trough at tt).

Final netlist: clkgen extracted as well, so that every drawn cell is in
the deck. On it the reproduction (reltol 1e-3, trtol 20) ran to the end
at tt with the trap silent and the reference bits (248 CPU s), with the
plain avdd ramp and with the ramp in 10 ns pieces. The robustness runs
for trtol 20 (the deck with the ramp in pieces, en moved 20 ns a run)
stopped twice in ten at tt, at 2.22 us with en moved 120 ns and at
3.20 us with en moved 160 ns, both with traps inside PSP 103 a few
nanoseconds after a clk edge, so trtol 20 was not adopted. The ramp in
pieces stays in the six decks, because on the second netlist it let the
same setting pass the supply ramp where the plain ramp stopped.

With trtol 10 on the final netlist the cut finished ten times at tt
(352 CPU s) and ten times at ss_cold, and at three mismatch samples, all
with the trap silent and the reference bits, but at ff_hot it stopped in
three of the first four runs (en moved 0, 20 and 60 ns), at 4.04, 5.02 and
2.82 us, again with traps inside PSP 103. One ff_hot run at trtol 7
finished (367 CPU s), and the references at reltol 1e-4 took 979, 1032 and
918 CPU s at tt, ss_cold and ff_hot. At reltol 1e-4 a full dc run on the
final netlist would take about 108 CPU minutes (6.6 times the cut, the
ratio of the last CI run), which would put CI past 90 minutes, and no
faster setting was shown safe on it in the time left. clkgen therefore
stays a schematic in signoff/sdm.toml, with its layout signed off in its
own configuration, and the whole-modulator decks run at reltol 1e-3 and
trtol 10 on the second netlist, where the cut is proven below. The item
stands in the pending list.

Proof on the netlist that sdm simulates (the second netlist, the decks
as committed, with the avdd ramp in pieces, reltol 1e-3 and trtol 10):

==========  ======  ===========  ======  ===============================
Corner      Runs    CPU s        Traps   Result
==========  ======  ===========  ======  ===============================
tt          10      268 to 449   0       reference bits, 11 ones
ss_cold     10      303 to 464   0       reference bits, 11 ones
ff_hot      10      295 to 326   0       reference bits, 11 ones
samples     4       375 to 394   0       11, 11, 11 and 12 ones
==========  ======  ===========  ======  ===============================

The longer runs of tt and ss_cold shared the machine with a CI run.
Each run moved the rise of en by 20 ns from the last, and rst and valid
fell at cycles 2 and 4 in all 34. Against the reltol 1e-4 runs of the
same netlist (with the plain ramp) the v1 and v2 peaks and troughs lie
within 0.92 mV (v2 trough at tt), well inside 3 mV. A full dc run
simulates 8.7 times the cut, so a dc run was expected to take about 40
to 48 CPU minutes with seven side by side, against 66 to 69 in run V.

In the CI run of commit 45377e4 (seven dc runs side by side on 8 cores)
each dc run took 3292 to 3487 CPU s (55 to 58 minutes) against 3987 to
4158 in run V, with int2_core and the comparator now extracted and
clkgen twice its size, and CI took 4217 s and 448 CPU minutes. The pd
deck, which holds the gate netlist of the sequencer rather than the
co-simulated one, stopped there at ss_cold and -20 C at 55 ns, during
the dvdd ramp ("trouble with node avdd"), so the pd deck keeps the
configuration's reltol 1e-4; every other whole-modulator deck finished
at every corner and sample.

What the next halving would take: the options are spent, because
reltol 2e-3 stops at once and trtol 20 stops in two of ten runs, so the
time must come from the netlist. The extracted cells draw every wide
device as parallel single-finger devices: int1_core, int2_core, int_sw,
the comparator and clkgen hold 684 MOS instances extracted against 401
in their schematics, and four fifths of the time is device evaluation.
Drawing them as multi-finger devices, so that one instance carries each
width, would cut that share by about two fifths; a dc run of fewer
cycles, or a comparator and clkgen in behavioural form for the dc run
alone, would cut more but change what the row measures. A 2-core
machine holds about 220 CPU minutes in 120, so CI there needs the dc
runs near the plan's 10 minutes.

Clock lines
-----------

Non-overlap gap shorter than the bench showed
   The clk_gap bench loaded every line with a fixed capacitor (p1 180 fF,
   p2d 160 fF although int_sw has no gate on p2d), and clkgen ended phase 2
   on ``p2db``, which drives nothing in sdm_core, while the DAC lines
   ``dpb`` and ``dnb`` carry four 8 um PMOS gates each and switch later. Each line
   of sdm_core now carries a wire estimate (route length at 0.18 fF/um of
   Metal3, from the kit's RC table for OpenROAD), and the bench hangs on
   each line the gates that sdm_core does: the switches of both int_sw
   copies, the CMFB switches of both cores and the comparator clock, with
   their channels at the levels they pass. With the old feedback, the
   gap after phase 2 read 3.64 ns at ff and -20 C. The phase-2 feedback
   is now a three-input NAND of ``p2db``, ``dpb`` and ``dnb``, which gives
   3.72 ns there.

   =================  =========  =========
   Corner             gap12 ns   gap21 ns
   =================  =========  =========
   tt                 5.00       5.03
   ss_cold            5.06       5.09
   ss at 85 C         7.02       7.07
   ff_hot             5.18       5.21
   ff at -20 C        3.70       3.72
   =================  =========  =========

   The figures come from ``signoff sim signoff/sdm.toml clk_gap`` on the
   schematic, with ``--at temp=-20,85`` for the crossings. Two rows of
   the project's own hold both gaps between 3 and 10 ns at every corner.

Slow edges inside the delay lines
   Each non-overlap line was six inverters of L = 2 um and each
   early-to-delayed line two of L = 1.5 um. Their nodes edged in up to
   1.20 ns (10 to 90%, ``g1_5`` at tt) and the DAC select NAND in 0.69 ns,
   against 0.46 ns for the slowest phase line (``p1`` rising into its
   load). Between clk edges these nodes were the only activity, so the
   time step grew to 0.5 ns and then carried ``a1``, ``p1`` and the
   comparator through their edges in single steps, which is how the NaN
   of Time step collapsing at avdd began (DC bench run time, second
   round). On the current netlist at tt, the 30-cycle cut with
   reltol = 1e-3 and trtol = 20 still stopped at 3.92 us after 47 CPU s,
   with twelve invalid operations trapped inside PSP 103.

   Each non-overlap line is now 29 inverters of L = 0.8 um and
   1.2/0.6 um and one of L = 0.45 um into the other phase's core, and
   each early-to-delayed line six of L = 0.8 um and a two-stage taper
   into the delayed drivers. The drivers of the heavier nodes (``ckb``,
   ``a1n``, ``a1p``, ``d1n``, ``d1p``, their phase-2 twins and the DAC
   select) were widened to 2.4/1.2 um. clkgen now holds 224 transistors
   against 104. The clk_gap bench times every logic node of clkgen, and
   the row clk_internal_edge_ratio holds the slowest internal edge under
   the slowest phase-line edge at every corner. With 24 stages the gap
   fell to 3.93 ns at tt and 3.53 ns at ss, -20 C and 3.6 V. Scaled by
   the same ratio, the 3.70 ns of the old line at ff and -20 C would have
   become about 2.9 ns, so the lines were lengthened to 30 stages.

   With 30 stages and avdd up from the first point, the operating point
   of the clk_gap bench failed (NaN at every node after gmin and source
   stepping), because the solver meets both delay loops of clkgen at
   once. The bench now ramps avdd and its levels from zero in 100 ns, as
   the whole-modulator benches do, and times the edges from 520 ns.

   ===============  =========  =========  ==========  ==========  =====
   Corner           gap12 ns   gap21 ns   inside ns   lines ns    ratio
   ===============  =========  =========  ==========  ==========  =====
   tt               4.82       4.85       0.279       0.441       0.63
   ss_cold          5.04       5.07       0.315       0.504       0.63
   ff_hot           4.84       4.88       0.273       0.406       0.67
   ss_cold_3v6      4.30       4.33       0.295       0.476       0.62
   ss_hot_3v6       5.75       5.79       0.360       0.571       0.63
   ff_cold_3v0      4.20       4.23       0.239       0.368       0.65
   ff_hot_3v0       5.75       5.80       0.302       0.456       0.66
   ff_hot_wcs       4.84       4.88       0.273       0.406       0.67
   ss_cold_bcs      5.04       5.07       0.315       0.504       0.63
   ===============  =========  =========  ==========  ==========  =====

   The figures come from ``signoff sim signoff/clkgen.toml clk_gap`` and
   ``signoff sim benches/crossings.toml clk_gap`` on the schematic
   (commit be1333b). The skew of the delayed phases is 1.21 to 1.32 ns,
   as before, and the average clkgen current at tt rose from 22.1 to
   29.2 uA.

OTA1 settling tail
   The settling bench took its final value 1 ns before the end of a 110 ns
   phase, so a slow tail could not show. Phase 2 now lasts 1 us and the
   final value is read at its end. The value at 110 ns differs from it by
   0.05 mV at tt, 0.16 mV at ss_cold and 0.01 mV at ff_hot, and the
   settling time to 0.1% is 54.1, 55.6 and 53.8 ns.

Whole modulator on the loaded lines
   The 256-cycle dc run at tt on the loaded clock lines, at reltol = 1e-4,
   gives the same 147 ones, -0.078 %FS and sinc2 error of 0.0073 %FS as
   before the change, with a v1 peak of 1.1745 V against 1.1736 V. It
   took about 54 CPU minutes. Active power at tt is 1.685 mW, and the
   power-down current is at most 0.049 uA (ff_hot, 85 C).

Cascoded cmref replica tried and withdrawn
   A cascode of cascode density (25/1 um, gate on vcasp) under the cmref
   diode of both integrator cores put the diode's drain where the top
   sources' drains sit. On the schematic (``signoff sim benches/crossings.toml
   wakeup``) it cut the release step at ff, 85 C and 3.0 V from 21.2 and
   15.2 mV to 0.7 and 3.5 mV (wake_us 1.46 us), but raised it to 12.7 and
   13.6 mV at tt, 23.8 and 23.4 mV at ss, -20 C and 3.6 V, 16.1 and
   18.0 mV at ff, -20 C and 3.0 V, and 20.1 and 19.8 mV at ff_hot with wcs
   passives, so wake_us read 3.66 us at three crossings. With the diode
   widened from 20 to 21 um the step at ff_hot rose to 23.2 mV. The step is
   about three times the replica error, because the gates of the top
   sources load cmc about twice as much as the two sense capacitors, so no
   single replica ratio holds it inside 15 mV over the crossings. The
   cascode was withdrawn. A preset that needs no replica, for example one
   that lets the CMFB run through reset with only the integrating
   capacitors shorted, is the cure, and it changes the reset scheme of the
   plan.

Release step of OTA1 on the extracted layout
   With the drawn OTA1 in the modulator, the release of rst stepped the
   OTA1 output common mode by 21.6, 20.5 and 23.8 mV at tt, ss_cold and
   ff_hot, against 5.2, 2.1 and 12.6 mV on the schematic, so wake_us read
   5.12 us (``signoff sim signoff/sdm.toml wakeup``). The extraction gave
   cmc 15.5 fF to outn and 1.8 fF to outp, because the cmc track of the
   capacitor channel ran beside the outn track over the whole array. The
   CMFB then read 7% of the differential output as common mode, and the
   differential step at the release became a common-mode step. An avss
   track now runs between the outn and cmc tracks as far as cmc goes,
   which leaves 2.2 and 1.8 fF. The same run then gives steps of 5.5, 4.5
   and 9.7 mV and wake_us of 1.46, 1.70 and 1.22 us. At ss_cold the OTA2
   output common mode misses its band by 1.2 mV one cycle longer than on
   the schematic, which costs the 25% margin there. Output reset switches
   twice as wide in int2_core did not move it.
   With the larger sense capacitors and the 40 uA cmref diode (Release
   step at fast MOS, 85 C and 3.0 V), the same run gives 1.46, 1.46 and
   1.22 us, with release steps of 2.4, 1.9 and 4.7 mV on the OTA1 output
   common mode.

OTA1 offset spread on the extracted cell
   Over 16 samples at tt the OTA1 offset read 3.08 mV at 3 sigma on the
   extracted int1_core (sigma 1.05 mV) and 2.21 mV on the schematic,
   against the 2.5 mV allocation. Over 64 samples sigma was 0.71 mV
   extracted and 0.80 mV on the schematic, so the design sat at the edge
   of its allocation and the 16 draws of the row happened to fall high
   on the extracted cell. Each group's share was found by setting its
   mismatch parameters back to nominal in each of the 64 draws. The input
   pair gave 0.70 mV on the schematic and 0.50 mV extracted, the folding
   sinks 0.41 and 0.43 mV, the top sources MQp and MQn 0.22 and 0.14 mV,
   and the cascodes less than 0.03 mV. The kit draws a gate-length error
   of 3 nm for each device whatever its area, and at L = 1 um that error
   moved the offset by 0.38 mV, more than the 0.32 mV threshold term of
   each 200 um2 device. The schematic draws one length for the whole pair
   device and the layout one for each finger, which is why the schematic
   pair read higher. The sinks are referred to the input by their gm,
   0.93 of the pair's, and at a fixed current and overdrive their
   threshold term falls as 1/L.

   The pair is now 300/1.5 um (16 fingers of 18.75 um, 450 um2) and the
   sinks 172.8/6 um (12 fingers of 14.4 um), which keeps their
   overdrive and the output common mode within 2.5 mV of 1.5 V. The
   layout draws the pair as two-finger units that share their drain, to
   keep the fold nodes light. Larger steps were rejected because they
   cost settling. On the schematic over 64 samples, a 400/1 um pair
   alone gave 0.62 mV, and 8 um sinks with a 300/1.5 um pair gave
   0.51 mV but 67.9 ns of settling at ss_cold against 54.5 ns for the
   chosen sizes. The extracted shares over 64 samples are now 0.35 mV
   for the pair, 0.32 mV for the sinks and 0.16 mV for the top sources.

   ==============================  ============  ============
   Figure                          Extracted     Schematic
   ==============================  ============  ============
   Offset, 3 sigma of 16 samples   1.43 mV       1.51 mV
   Offset sigma, 64 samples        0.586 mV      0.545 mV
   Settling, ss_cold               75.2 ns       54.5 ns
   Phase margin, ff_hot            83.9 deg      84.7 deg
   CM phase margin, ss_cold        81.5 deg      83.3 deg
   Input noise at 8 kHz, ff_hot    33.6 nV/rtHz  34.4 nV/rtHz
   Gain at 0.8 V per side, ff_hot  75.7 dB       75.7 dB
   ==============================  ============  ============

   The offset figures come from ``signoff sim signoff/sdm.toml ota1_gain
   --corner tt --samples 16`` and ``--samples 64``, with and without
   ``--schematic``, the others from the same command for ota1_settle,
   ota1_loop, ota1_noise and ota1_gain at tt, ss_cold and ff_hot.
   Extracted settling is 70.3, 75.2 and 65.9 ns at tt, ss_cold and
   ff_hot, against 63.4, 69.1 and 59.0 ns before, and the gain at rest
   is 80.0 dB or more.

   The first extracted run over 64 samples lost one sample, because the
   gain sweep could not find its first operating point at full swing.
   The ota1_gain bench now sweeps each half of the output range outward
   from rest, which moves the gain figures by less than 0.002 dB.

Wake-up sequencer
-----------------

The figures come from ``signoff sim signoff/sdm.toml seq_bench`` and
``seq_flow``, and from a 16-cycle ngspice check of ``build/seq/seq.spice``
at tt outside CI (gate netlist, no wires).

Stock power grid on a small block
   The platform's grid puts TopMetal1 straps at a 75.6 um pitch with a
   13.6 um offset, and on the 50 um core of seq the flow stopped at the
   grid with PDN-0185. seq has its own grid (``benches/seq_flow/pdn.tcl``)
   with a ring and straps on Metal4 and Metal5, where the top level joins
   it.

Hold at the synchronizer after the clock tree
   With the slow and fast corners in one session, the flow found 9
   endpoints short of its 0.1 ns hold margin after the clock tree, worst
   -0.119 ns at the second synchronizer flop, and put in 9 delay cells
   (sg13g2_dlygate4sd3_1). Timed one corner at a time with a 5% derate,
   the routed block keeps 0.106 ns of hold slack at the fast corner. The
   SPICE netlist of ``make seq`` comes from its own synthesis without a
   clock tree, so it has none of these cells, and its flops share one clk
   net.

A pulse of en read as a glitch
   The first glitch check allowed each output one change between two
   samples, so a 10 ns low pulse of en, which raises and drops pd inside
   one sample interval, counted as a glitch of pd. The testbench now
   counts the changes of the reference model in the same interval and
   allows the output exactly as many.

Reference gclk pulsing at zero time
   The model of gclk was clk AND a flag that was updated at the same
   rising edge, so at the first edge after en fell it pulsed for zero time,
   and the RTL showed 17 glitches of gclk that it did not have. The model
   now sets the flag and its gclk in one process at each edge.

Icarus messages on the kit's cell models
   iverilog prints "sorry: ifnone with an edge-sensitive path is not
   supported" for every flop of the kit's Verilog models, because it parses
   the specify blocks even when it ignores their delays. The bench script
   filters these lines. The simulation is zero-delay either way, so the
   glitch check sees only zero-time pulses, and the drivers of pd, rst and
   valid are checked in the gate netlist as well.

Gate netlist in ngspice
   The check deck (reltol 1e-4, gear, as in the sign-off configuration)
   took 250 CPU seconds for 5 us of the 27 cells alone. It found pd low
   0.11 ns after en, cycle 0 at 2.98 clk periods after en (en 5 ns after a
   clk edge), rst low at cycle 10.00 and valid high at cycle 12.00, and on
   en falling pd, rst and valid at power-down after 0.08, 0.49 and
   0.46 ns, with no glitch. In power-down with clk running, the cells draw
   0.18 uA from dvdd at tt and 0.51 uA with ff MOS, 85 C and 1.32 V,
   averaged over eight cycles.

Time step collapsing with the gate netlist in sdm
   With ``build/seq/seq.spice`` (420 transistors) in the top level, the
   wakeup and dc decks stopped with "timestep too small, trouble with node
   avdd" on a falling edge of clk after the clock gate had opened (1.841 us
   at tt with en 2 ns after a clk edge, 2.818 us with en 20 ns after it).
   The same deck ran with trapezoidal integration, and with the sequencer on
   an ideal dvdd source of its own, but not with 2 pF of decoupling on dvdd
   or with rshunt. Without KLU it passed the first edges at tt but stopped
   at 2.818 us there and at 1.719 us at ss_cold. The sequencer alone on an ideal supply ran 40 cycles in
   49 CPU seconds. The whole-modulator benches therefore simulate seq
   through ngspice's co-simulation (``spice/seq_cosim.spice``): the flops
   and counter of ``rtl/seq.sv`` run in Icarus Verilog, compiled by
   ``make seq`` with ``rtl/seq_cosim.sv``, and the clock gate
   (sg13g2_lgcp_1), the pd gate (sg13g2_nand3b_1), the rst inverter and
   buffers on the flop outputs are the kit's transistor cells. The logic
   inputs are read at half of dvdd with no unknown band, because Icarus
   took the 0 to x and x to 1 steps of a rising clk as two rising edges
   and counted twice. Alone, the co-simulated sequencer ran 40 cycles in
   6 CPU seconds with cycle 0 at 7 clk periods after the start of the
   clock, rst low 10 gated cycles and valid high 12 gated cycles after it,
   the same edges as the gate netlist.

Run time with the co-simulated sequencer
   A 34-cycle cut of the dc deck at tt took 586 to 608 CPU seconds with the
   co-simulated sequencer against 384 s for the sdm_core deck, with 54,921
   accepted time points against 29,462. The cost does not come from the
   logic. The sdm_core deck with one adc_bridge on clk and nothing else took
   58,868 accepted points (615 s), and with the adc_bridge on the static
   dvdd 58,852 (557 s), so any XSPICE event instance in the deck about
   doubles the time points. Slower bridge edges (1 ns delays, 1 ns output
   ramps) and reading only clk, en and rst_n into Icarus changed nothing. A
   longer output step (.tran 20n) let the core stop converting, so it was
   dropped. This is the third round of attempts on the dc run time, and the
   whole dc run now takes about 1.55 times as long as on sdm_core.

Cause of the doubled time points
   ngspice prints "Reducing trtol to 1 for xspice 'A' devices" when it
   loads a deck that holds any XSPICE instance, and integrates the whole
   circuit with a truncation-error tolerance seven times tighter than
   the default. A deck of two hv inverters and an RC load, driven by a
   pulse, took 5493 accepted points over 10 us alone and 9324 with one
   adc_bridge on its static supply; with ``set xtrtol=7`` in the control
   section ngspice prints "Override trtol to 7" and the same deck took
   5497. The bridges and the Icarus instance keep no analog state of
   their own, so the dc, wakeup and power decks now set ``xtrtol`` to
   the default of 7 and the analog core is integrated exactly as in the
   sdm_core decks before the sequencer joined them. On a 40.5-cycle cut
   of the dc deck (six simulations on 8 cores) tt took 572 CPU s against
   the cut's share of the last CI run's 7162 s (about 1056 s), with
   33,898 accepted points, ss_cold 582 s and ff_hot 547 s, and the first
   20 bits, rst at cycle 10.005 and valid at 12.005 equal those of the
   full CI runs at all three corners. The wakeup bench at tt (``signoff
   sim signoff/sdm.toml wakeup --corner tt``) took 406 CPU s against
   899 s, with 21,717 accepted points against 43,188 and the same
   wake_us of 0.7274 us. On the same cut, reltol = 3e-4 took 379 s and
   reltol = 1e-3 258 s with the same bits, but reltol stays at 1e-4 for
   the reason given under Time step collapsing at avdd. This is the
   fourth round of attempts on the dc run time; the run is back to the
   cost of the sdm_core deck. In the CI run of commit eec3ffb each dc run
   took 4218 to 4473 CPU s with seven side by side on 8 cores (6727 to
   7338 s in the run of commit e20cbf4), with the same 147 ones at every
   corner and sample, and CI took 4824 s against 7615 s; the 10-minute
   allocation is still missed.

Sine run stopped at a falling clk edge
   ``make sine`` on sdm with the co-simulated sequencer, the extracted
   OTA1 and ``xtrtol=7`` (commit df98bf4, tt, beside a CI run on the same
   machine) stopped after 3233 s at 40.66 us, on the falling clk edge that
   ends phase 1 of the 166th cycle, with "Timestep too small ... timestep
   = 6.25e-21: cause unrecorded". 6.25e-21 is the minimum step of this
   deck (1e-11 of the 5 ns output step) divided by eight, so Newton failed
   at every step down to the minimum, as in the NaN failures under Time
   step collapsing at avdd, and it happened at the edge where the gate
   netlist of the sequencer also stopped. The seven 256-cycle dc runs,
   the wakeup and power runs of run R (commit fae492c, the same decks and
   options) and the en_pulse run at ss_cold finished. The run of 1024
   cycles was not repeated within the session (about 2.7 CPU hours a try
   with ``xtrtol=7``, twice that without), so the recorded sine figure
   stays that of commit 785c1a9. The cause follows.

NaN at a falling clk edge
   The stop repeats exactly on a cut of the sine deck. With ``.tran 5n 42u
   40.3u`` and every node saved from 40.3 us, the deck stopped at
   40.6598 us at tt after 1939 CPU s of analysis, with the same message.
   The falling clk ramp starts at 40.6594 us, a breakpoint of the clk
   source. From there the step doubled from 12 ps to 192 ps while clk fell
   to 0.75 V, and the next step, which takes clk through the switching
   point of the clock gate in seq (sg13g2_lgcp_1), failed at every length
   down to the minimum. Before the edge two stack nodes of the clock gate
   sat between transistors that were both off (``net4`` at 0.58 V and
   ``net6`` at 0.21 V), held only by leakage, because the kit's netlist
   gives them no capacitance of their own.

   A trap on invalid floating-point operations (a small library preloaded
   into ngspice that unmasks the invalid-operation exception and prints a
   backtrace) first stopped inside the PSP 103 model on the failing step,
   and then in every retry until the run stopped, in PSP and in ngspice
   itself (and in the gate-netlist deck below also in the r3_cmc
   resistors). PSP and r3_cmc are loaded as OSDI models, which evaluate
   at the last Newton iterate of the rejected step instead of the last
   accepted point, so once an iterate returns NaN no shorter step
   recovers. The singular matrix once reported at an internal node of the
   r3_cmc instance in vcmgen fits the same picture, because the trap met
   r3_cmc only after PSP had returned NaN. That dc run was not repeated.

   The dc deck with the gate netlist in place of ``spice/seq_cosim.spice``
   shows the same failure in under a minute. At tt it stopped at 1.841 us
   (38 CPU s), at the first falling clk edge after the clock gate opens,
   with the same trap inside PSP. At ss_cold it stopped at 1.231 us
   (28 s), 0.5 ns into a rising clk edge, where the synchronizer flops
   switch. That deck holds no XSPICE instance and runs at the default
   trtol, so neither the bridge thresholds nor ``xtrtol=7`` causes the
   stop.

   ``.options cshunt`` (a capacitor from each node of the netlist to
   ground, 271 nodes in the dc and sine decks) was tried as a cure and
   rejected. With 1 aF the sine cut and both gate-netlist decks above
   finished, and the dc run kept its 256 bits at 0.9% more CPU time. The
   gate-netlist deck with en 20 ns after a clk edge, however, stopped at
   2.330 us with 1 aF against 2.818 us without it, and with 10 aF and
   100 aF it stopped at 1.841 and 1.231 us. Any small change of the
   circuit moves the time points, and with them the edge at which a step
   happens to take Newton to NaN. A cure must therefore keep Newton from
   the wild iterate itself (a shorter step through the clk ramps, or
   limiting inside the MOS model), and none was found. The runs were made
   on commit 696d5dc, and with the option line in the decks of commit
   feca97a (reverted since), through the composed decks that signoff
   writes, beside three to five other simulations on the 8 cores.

   ========================================  =======  ======  ======================  =====
   Run                                       Corner   cshunt  Result                  CPU s
   ========================================  =======  ======  ======================  =====
   sine cut to 42 us                         tt       none    stopped at 40.660 us    1939
   sine cut to 42 us                         tt       1 aF    finished                2155
   gate netlist, en 2 ns after clk, 3 us     tt       none    stopped at 1.841 us     38
   gate netlist, en 2 ns after clk, 3 us     tt       1 aF    finished                146
   gate netlist, en 2 ns after clk, 3 us     ss_cold  none    stopped at 1.231 us     28
   gate netlist, en 2 ns after clk, 3 us     ss_cold  1 aF    finished                159
   gate netlist, en 20 ns after clk, 3.5 us  tt       none    stopped at 2.818 us     154
   gate netlist, en 20 ns after clk, 3.5 us  tt       1 aF    stopped at 2.330 us     84
   gate netlist, en 20 ns after clk, 3.5 us  tt       10 aF   stopped at 1.841 us     43
   gate netlist, en 20 ns after clk, 3.5 us  tt       100 aF  stopped at 1.231 us     30
   dc, +0.15 V (``signoff sim ... dc``)      tt       none    147 ones                3377
   dc, +0.15 V (``signoff sim ... dc``)      tt       1 aF    147 ones                3408
   ========================================  =======  ======  ======================  =====

   With 1 aF the dc run took 263,052 accepted points against 262,991 and
   gave the same bits, rst at cycle 10.005, valid at 12.005, -0.078125 %FS,
   a sinc2 error of 0.025635 %FS and an agreement of 0.0244 %FS. The
   integrator extremes moved by up to 2.5 mV (v2 trough -0.77044 V against
   -0.76796 V), because each is the largest sample over the time points
   at a switching instant. The pd deck gave 0.19391 and 0.28394 uA at tt,
   -20 and 85 C, against 0.19410 and 0.28391 uA without the option.

   Two changes that shorten the step through the clk ramps carried every
   gate-netlist deck tried past its stop, which supports the cause above.
   With trtol = 1 the deck with en 2 ns after clk ran 3 us in 12,988
   accepted points (276 CPU s) and the deck with en 20 ns ran 3.5 us in
   16,918 (367 s), about twice the points of the runs that stopped. With
   the clk source drawn as a PWL whose 1 ns ramps are split into ten
   0.1 ns segments, each corner is a breakpoint that limits the next step,
   and the same decks ran 3 us in 7123 points (169 s) and 3.5 us in 9206
   points (214 s), against 5616 points to the stop at 2.818 us without
   it, and the ss_cold deck ran 3 us in 7111 points (158 s).

   The segmented clk was then tried on the decks with rst released at
   cycle 2 (commit 5fbc712, the vclk line alone changed). The dc run at tt
   (``signoff sim signoff/sdm.toml dc --corner tt --samples 0``, beside
   the CI run of that commit, a sine run and one other simulation) took
   4151 CPU s of analysis with 270,412 accepted and 101,758 rejected
   points and 1,297,139 Newton iterations, against 4287 s, 255,425,
   107,811 and 1,295,410 in the CI run's own dc run at tt, so its cost is
   within the spread of the shared machine. It gave the same 147 ones,
   -0.078125 %FS, a sinc2 error of 0.025635 %FS and an agreement of
   0.0244 %FS. The integrator extremes moved by up to 0.84 mV (v2 peak
   0.76986 V against 0.76902 V), for the reason given above. The wakeup
   deck at the ss_cold_3v6 crossing, which stopped at 2.33 us with the
   plain clk, finished with the segmented clk (wake_us 0.555 us, 167 CPU
   s). With the segmented clk the wakeup, en_pulse, power and pd decks
   also finished at tt, ss_cold and ff_hot, with the figures of the CI run
   to the printed digits except the power-down current at ff_hot and
   85 C (0.7075 against 0.7169 uA). The segmented clk is the lead for a
   cure, but the dc run at ss_cold, ff_hot and the four mismatch samples
   and the sine were not run with it then, and no CI run had carried it.
   This is the third recorded attempt on the stop, after 1 aF on every
   node and trtol = 1; it was adopted afterwards (Segmented clk adopted
   against the collapsed time step, below).

Sine on the final circuit stopped with 1 aF on every node
   ``make sine`` on the circuit of commit 3b7e9c8 (the netlists of the CI
   run of commit 5fbc712), with ``.options cshunt=1e-18`` added to the
   sine deck by hand, ran from 02:52 to 06:35 UTC beside the CI run and
   other simulations, took 13,366 CPU s of analysis and stopped at 241.1 us,
   after gated cycle 976 of 1024, with "Timestep too small ... timestep = 6.25e-21", the same stop
   as before. So the 1 aF option moved the stop of the sine rather than
   removing it, as it did on the gate-netlist deck above, and no sine
   figure comes from the final circuit.

Segmented clk adopted against the collapsed time step
   The clk source of every deck with the sequencer (dc, wakeup, en_pulse,
   power, pd and sine) is now a PWL whose 1 ns ramps are each ten straight
   0.1 ns pieces, repeated every period (commit a312c1a). Every corner of
   a piece is a breakpoint, so no step crosses the switching point of a
   logic cell whole and the floating stack nodes of the clock gate and the
   flops never meet the wild Newton iterate that takes PSP to NaN. The
   circuit and every other option are unchanged.

   The cure was judged on the dc run at tt, with and without it, on
   commit a251e20 (the dc bench sets its deck's input from its argument;
   the numbers of the PWL are the same), both through ``signoff sim
   signoff/sdm.toml dc --corner tt --samples 0``, started together, with
   the sine run below and three more dc runs on the 8 cores and nothing
   else, one thread each:

   ==========================  ================  ================
   dc run at tt, +0.15 V       plain clk         segmented clk
   ==========================  ================  ================
   analysis CPU s              3343.78           3354.16 (+0.3%)
   accepted / rejected points  255,451/107,890   270,429/101,836
   Newton iterations           1,295,864         1,297,382
   ones, error                 147, -0.078125    147, -0.078125
   sinc2 error %FS             0.025635          0.025635
   agreement %FS               0.0244            0.0244
   rst / valid cycle           2.00489/4.00507   2.00488/4.00506
   v1 peak / trough V          0.99535/-0.69917  0.99536/-0.69916
   v2 peak / trough V          0.76900/-0.75646  0.76962/-0.75608
   ==========================  ================  ================

   Every figure that signoff's summary prints for the dc run (dc_error
   and model_agreement_pct) is the same to its digits, and the CPU time
   grew by 0.3%. The bitstream is not the same bit for bit: cycles 200 to
   203 read 1001 with the segmented clk against 0110 with the plain one
   (the plain run's bits are those of run U), where v2 passes near zero
   at a decision, so the moved time points tip two decisions. The number
   of ones and the sinc2 value do not move, because the sinc2 weights are
   linear over those four cycles. The integrator extremes, each the
   largest sample over the time points of a run, moved by up to 0.62 mV.

   The cured deck was also run at inputs and corners that no sign-off
   deck uses (``signoff sim benches/long.toml dc_m015 --corner tt``,
   ``dc_m045 --corner ss_cold``, ``dc_p060 --corner ff_hot``, commit
   a251e20, the same batch as above). All three ran their 265.5 cycles to
   the end, with no time-step or singular-matrix message in their logs:

   ==========  =======  ====  =========  =========  ===============  ======
   input       corner   ones  error %FS  agreement  v1 low / high V  CPU s
   ==========  =======  ====  =========  =========  ===============  ======
   -0.15 V     tt       109   +0.078     0.0305     -1.0456/0.7442   3387
   -0.45 V     ss_cold  71    +0.234     0.0916     -1.3432/0.6370   3395
   +0.60 V     ff_hot   205   +0.078     0.1465     -0.3985/1.3757   3284
   ==========  =======  ====  =========  =========  ===============  ======

   The runs of the other whole-modulator decks with the segmented clk on
   commit 5fbc712 are given above; CI carries the cured decks at every
   corner and sample from commit a312c1a on.

Sine on the final circuit with the segmented clk
   ``make sine`` on commit a312c1a (the circuit and decks that CI run V
   signed off, int1_core and both int_sw copies extracted) ran from 07:52
   to 11:37 UTC beside run V and other simulations, and finished all 1024
   cycles in 13,408 CPU s of analysis (1,055,898 accepted and 398,409
   rejected points), past both earlier stops at 40.66 us (plain clk) and
   241.1 us (1 aF on every node). It gave 512 ones, as the ideal loop on
   the same input, a sinc2 difference from the ideal loop of 0.176 %FS
   rms and 0.391 %FS peak (0.165 and 0.39 %FS on the circuit of commit
   785c1a9), and integrator extremes from 0.747 V (v1p) and 0.779 V (v1n)
   to 2.274 and 2.325 V, and v2 down to 0.781 and 0.875 V.

Model of errors and noise
-------------------------

Every figure in this section comes from ``signoff sim signoff/sdm.toml
budget --corner CORNER --samples 0 -j 1``, with int1_core extracted and the
other cells from their schematics, unless another command is named.

Model unstable on a collapsed OTA2
   The first model read the incremental gain off the ota2_gain sweep and
   held each summing node at v/A(v). Under the planted OTA2 fault the
   incremental gain fell to almost nothing at the ends of the sweep, the
   transfer divided by it, and the budget bench read -21 dB at every level.
   The gain at a level is not what a large-signal transfer needs. The
   benches now write the input that holds each output of the sweep, and the
   model inverts v + (Ci + Cs + Cp)/Ci e(v) by interpolation, which also
   clips at the end of the sweep. The clean circuit moved by less than
   0.5 dB (94.5 to 94.0 dB at tt).

OTA2 gain against the SNDR row
   OTA2 errors reach the input through the first integrator, so a gain
   collapse must be deep before the row sees it. With the ideal loop and a
   flat OTA2 gain, the peak SNDR is 91.7 dB at 20 dB of gain, 84.4 dB at
   10 dB, 80.6 dB at 0 dB and 79.5 dB at -3 dB (``python3 -m
   model.modulator --ota2-gain-db 0`` and so on). Two
   cascode-bias slips in int2_core were tried as the planted fault. The
   PMOS cascodes on vcasn still gave 78.5 dB of gain at rest and 71.8 dB at
   0.8 V per side, and the NMOS cascodes on vcasp put the output common
   mode 10.4 mV under 1.5 V, so the ota2_gain bench gave no figure. The
   fault kept is the NMOS output-reset switches of OTA2 on p2 instead of
   rst (``tests/faults/ota2_reset_on_phase2.patch``). Every phase 2 then
   ties the outputs to vcm, OTA2 reads -10.9, -7.5 and -12.4 dB of gain at
   tt, ss_cold and ff_hot with an output range of 32, 61 and 28 mV, and the
   budget bench on a patched copy gives 78.0, 78.4 and 78.1 dB. The clean
   circuit gives 94.0, 94.6 and 93.1 dB.

ota2_gain run voided by its own measure
   Under the fault the output never reached 0.8 V per side, the
   ``when out=1.6`` measure failed, and ngspice's error voided the whole
   run. The deck now measures the gain at 0.8 V per side only where both
   halves of the sweep reach it, and says how far the output got otherwise.

Model bits out of step with the transistor run
   The model started with the comparator holding +1, but the transistor
   run's first bit after reset is 0, the decision on v2 = 0 with +0.30 mV
   of comparator offset. The model now leaves reset with that decision, and
   its first 16 bits match the bits of the last CI run at tt. The loops
   then part, as two chaotic loops do, but the sinc2 values agree within
   0.031 %FS.

Plain average near the DC row
   The model's DC transfer over plus and minus 0.3 V in 10 mV steps, with
   the corners of the 3-sigma box of OTA1 (1.15 mV) and comparator
   (12.8 mV) offsets from the last CI run and 16 Gaussian draws
   (``python3 -m model.transfer tests/cases/blocks_tt.toml --ota1-mv 1.153
   --comparator-mv 12.77``), keeps the sinc2 error within 0.068 %FS. The
   plain 256-cycle average errs by up to 0.44 %FS, because a 256-bit count
   moves in steps of 0.39 %FS and the loop's state at the end of the
   window is not counted. The DC rows judge the plain average at +0.15 V,
   where it reads -0.078 %FS, so another input of the same run can come
   within 0.06 %FS of the 0.5 %FS limit.

SNDR at ff, 85 C and 3.0 V
   ``signoff sim signoff/sdm.toml budget --corner ff_hot --at vdd=3.0
   --samples 0 -j 1``, outside CI, takes OTA1 at 79.0 dB at rest and
   74.5 dB at 0.8 V per side and gives a peak SNDR of 92.8 dB at -2 dBFS.
   Distortion alone is 139 dB, and the estimate of thermal noise (92.7 dB)
   sets the figure.

OTA2 curve read as folding back in a mismatch sample
   In the first CI run of the dc command, mismatch sample 3 at tt stopped
   before its transistor run, because the OTA2 gain sweep stepped back by
   78 uV of input at rest and the model's reader refused any step back
   over 1 uV. The input is the difference of two nodes near 1.5 V, which
   the DC sweep holds only to about reltol times 1.5 V (150 uV), so the
   reader now refuses only steps back larger than that, which a lost
   operating point or a real fold-back would give. The sweep of that
   sample was kept as a test case until the gain benches left the sweep
   (next entry).

Gain read from solver noise
   The gain benches took the gain from the derivative of a 5 mV-step DC
   sweep, where the gate difference moves by about 1 uV a step at 80 dB,
   below what reltol = 1e-4 resolves on 1.5 V nodes. One mismatch sample
   of a CI run read OTA1 at 65.3 dB at rest against 79.7 to 81.0 dB in
   the others, and one dc sample gave the model OTA2 at 38.7 dB. Both
   gain decks now set 37 output levels from -1.8 to 1.8 V with the drive
   source, and at the operating point of each run an AC point at 1 Hz,
   where the 1 GH inductors hold the loop open. The gain is the ratio of
   the AC output to the AC gate difference, which the linear solve gives
   to full precision, and the model's transfer curve is the integral of
   its inverse from rest (``benches/gain.py``). Every operating point
   needs dynamic gmin stepping, because of the inductors, and a run in
   which any point needed ngspice's transient fallback fails. At tt
   (``signoff sim signoff/sdm.toml ota1_gain --corner tt --samples 0``,
   extracted OTA1) OTA1 reads 80.3 dB at rest and 77.0 dB at 0.8 V per
   side, and OTA2 76.8 and 73.7 dB.

Offset read as noise
   The model read its records without a window. The loop starts from reset,
   and an integrator offset leaves v1 at the end of the record unlike its
   start, so the quantization pattern is not periodic in the record and its
   noise near fs/2 leaked into the band as a flat floor. On the ideal loop
   at -3 dBFS, OTA1 offsets of +0.1 and +1 mV read 63.1 and 72.9 dB against
   99.1 dB without offset (``tests/test_model.py`` run against the earlier
   spectrum code). The budget bench fed only the corners' nominal offsets
   (about 3e-11 V), so ``sndr_db`` never held the untrimmed offsets. With
   the 1.15 mV 3-sigma OTA1 offset of the last CI run added to the tt block
   figures, the peak read 75.2 dB, and it now reads 95.0 dB. The records
   are now read through a periodic Hann window, with DC in bins 0 and 1 and
   the tone in bins 66 to 68, which gives 100.0 and 103.1 dB for the same
   offsets and 99.0 dB without. The budget bench now adds 3-sigma offsets
   of OTA1 (2.5 mV) and the comparator (65.3 mV), alone and together and of
   both signs, and prints the worst peak: 93.9, 94.6 and 93.0 dB at tt,
   ss_cold and ff_hot, against 94.5, 95.4 and 94.0 dB without added offsets
   (commit fcd8478). The window alone raised the offset-free peaks by 0.5
   to 0.9 dB, mostly through the thermal estimate, because the windowed and
   the plain periodogram of one seeded noise record differ by about 0.5 dB
   (94.2 to 94.7 dB alone at tt). The offset cases add about 34 CPU seconds
   a corner (56 to 90 s at tt with ``-j 1``).

Comparator offset beyond a collapsed OTA2
   Under the planted OTA2 fault the OTA2 output spans only plus and minus
   32 mV at tt, so an added 65.3 mV of comparator offset stops the loop on
   one decision. The record then holds no tone, and the budget bench
   stopped with exit 1 on "no tone at bin 67", so the row had no figure. A
   loop stuck on one decision now reads 0 dB, because its output carries
   none of the tone. On a patched copy (commit 1522864) the fault reads
   0 dB at tt, ss_cold and ff_hot. Without added offsets it reads 77.9,
   78.1 and 77.6 dB, and with the OTA1 offsets alone 77.8 and 78.0 dB at
   tt, all under the 80 dB row.
