Crossings of the ranges
=======================

The three sign-off corners pair slow MOS with the low supply and the cold end,
and fast MOS with the high supply and the hot end. A block can fail where the
ranges cross the other way, so the shortest bench of each cell is run once,
outside CI, at these crossings:

===============  =======  =======  ======  =====  ==========================
Crossing         MOS      Temp     avdd    dvdd   Resistors and capacitors
===============  =======  =======  ======  =====  ==========================
ss_cold_3v6      ss       -20 C    3.6 V   1.08   typical
ss_hot_3v6       ss       85 C     3.6 V   1.08   typical
ff_cold_3v0      ff       -20 C    3.0 V   1.32   typical
ff_hot_3v0       ff       85 C     3.0 V   1.32   typical
ff_hot_wcs       ff       85 C     3.6 V   1.32   wcs
ss_cold_bcs      ss       -20 C    3.0 V   1.08   bcs
ff_hot_nodvdd    ff       85 C     3.6 V   0      bcs
ss_cold_nodvdd   ss       -20 C    3.0 V   0      wcs
===============  =======  =======  ======  =====  ==========================

The pd and startup benches also run with dvdd held at 0 V. The pd bench runs
at -20 C and 85 C at each of its corners.

Running
-------

``make crossings`` runs every bench at every crossing, two simulations at a
time, through ``signoff sim benches/crossings.toml``. The configuration
stays out of ``signoff/``, because CI runs every configuration there. The
script prints a row for each judged figure and writes the table to
``build/crossings/table.md``. You can run a part of it, and print the table
again from the logs without simulating::

    python3 benches/crossings.py --bench wakeup --corner ss_cold_3v6
    python3 benches/crossings.py --from-logs

A row of the specification is judged by ``signoff sim``. A budget target is
printed beside its figure, because ``signoff sim`` does not judge goals.

Results
-------

Every figure below comes from one run of ``make crossings`` on the circuit
with the larger CMFB sense capacitors, the 20 uA ib1 line, the larger OTA1
input pair and the dvdd-sensing shifter. int1_core is simulated from its
extracted layout and every other cell from its schematic with its wire-load
estimates. The tables were printed with ``python3 benches/crossings.py
--from-logs``. No row of the specification is missed at any crossing.

Rows of the specification:

===============  ============================  ============  ==========
Crossing         ota1_settle_ns (at most 100)  ota2 PM, CM   bias_start
===============  ============================  ============  ==========
ss_cold_3v6      77.9 ns                       79.6, 61.3    18.6 uA
ss_hot_3v6       77.2 ns                       80.4, 61.8    23.3 uA
ff_cold_3v0      74.3 ns                       79.3, 61.9    17.5 uA
ff_hot_3v0       68.2 ns                       80.3, 62.4    21.9 uA
ff_hot_wcs       74.4 ns                       81.1, 60.1    19.4 uA
ss_cold_bcs      71.9 ns                       78.1, 63.9    21.3 uA
ff_hot_nodvdd                                                26.3 uA
ss_cold_nodvdd                                               15.7 uA
===============  ============================  ============  ==========

The phase margins are in degrees, against at least 55 (differential) and 45
(common mode), and the bias current of ib1 is against at least 5 uA.

Budget targets of the cells:

===============  ==========  ==========  ============  ============
Crossing         cmp delay   cmp hyst.   clk gap       lvlup pull
===============  ==========  ==========  ============  ============
target           <= 9.8 ns   <= 10 mV    3 to 10 ns    >= 2
ss_cold_3v6      1.08 ns     0.65 mV     4.23, 4.25    3.1
ss_hot_3v6       1.44 ns     0.65 mV     5.85, 5.88    3.6
ff_cold_3v0      0.97 ns     0.65 mV     4.42, 4.44    13.1
ff_hot_3v0       1.34 ns     0.65 mV     6.20, 6.24    14.2
ff_hot_wcs       1.15 ns     0.65 mV     5.18, 5.21    10.0
ss_cold_bcs      1.27 ns     0.65 mV     5.06, 5.09    4.3
===============  ==========  ==========  ============  ============

Other figures, with no row or target:

===========  ===========  ===========  ================  ========
Crossing     lvlup delay  lvldn delay  lvlup pd default  vcm kick
===========  ===========  ===========  ================  ========
ss_cold_3v6  1.43 ns      1.30 ns      0.036 us          0.017 mV
ss_hot_3v6   1.85 ns      1.25 ns      0.014 us          0.030 mV
ff_cold_3v0  1.10 ns      0.67 ns      0.031 us          0.002 mV
ff_hot_3v0   1.54 ns      0.70 ns      0.020 us          0.011 mV
ff_hot_wcs   1.30 ns      0.72 ns      0 us              0.009 mV
ss_cold_bcs  1.57 ns      1.29 ns      0.215 us          0.014 mV
===========  ===========  ===========  ================  ========

The lvlup pd default is the time that the pd shifter takes to settle to
power-down once dvdd falls with avdd up (``lvl_pd_settle_us``). At
ff_hot_wcs it flips before dvdd reaches 0 V, which reads as 0.

Whole core:

The wake-up rows come from the wakeup and en_pulse benches alone, run on
the circuit of commit 40a90f6 (rst released at cycle 2, valid at cycle 4,
both int_sw copies extracted) with ``signoff sim benches/crossings.toml
BENCH --corner CROSSING --samples 0``, and not from the run of ``make
crossings`` above. Both benches were run again the same way at every
crossing on commit 427b9ee, whose decks draw clk as ten straight pieces
an edge, and gave every figure of the table and of the paragraph below it
to the printed digits. The wakeup bench raises en 2 ns after a clk edge, the
first wake-up of en_pulse 3 ns before one. S is the settling from en,
the margin is the release of rst over S, and the step is the largest
move of any common mode or CMFB node from its running value after the
release, against 15 mV.

===============  ===========  ===========  ======  ======  ========  =======
Crossing         S after      S before     Margin  Margin  wake_us   Step
===============  ===========  ===========  ======  ======  ========  =======
ss_cold_3v6      0.555 us     0.612 us     2.20    1.61    0.555 us  11.3 mV
ss_hot_3v6       0.510 us     0.612 us     2.39    1.61    0.510 us  6.3 mV
ff_cold_3v0      0.570 us     0.612 us     2.14    1.61    0.570 us  3.0 mV
ff_hot_3v0       0.525 us     0.612 us     2.32    1.61    0.525 us  14.2 mV
ff_hot_wcs       0.525 us     0.612 us     2.32    1.61    0.525 us  3.5 mV
ss_cold_bcs      0.540 us     0.612 us     2.26    1.61    0.540 us  5.7 mV
===============  ===========  ===========  ======  ======  ========  =======

The first margin is for en after the edge, the second for en before it,
each against at least 1.25. valid rises 1.709 and 1.471 us after en at
every crossing. The 5 ns pulse of en_pulse recovers within 0.36 to 0.48 us
of its end and raises valid 1.645 us after it. The 0.5 ns runt resets the
sequencer at every crossing and raises valid 1.651 us after its end. The
bias and the CMFB nodes are back in their bands within 0.47 us.

At ss_cold_3v6 the wakeup run of commit 40a90f6 stopped at 2.33 us, the
first falling clk edge after the release, with the time step collapsed
(design notes, NaN at a falling clk edge), and the row of that crossing
came from the same deck with ``.options cshunt=1e-18``. The run of commit
427b9ee, with the segmented clk and no added capacitance, finished with
the same figures (S 0.555 us, step 11.3 mV) in 168 CPU s. At ff_hot_3v0 the
step of 14.2 mV (en before the edge, 13.6 mV after it) keeps 0.8 mV of
margin, because the cmref diode sits furthest from the level that the
running CMFB needs at the low supply there (design notes, Release step at
fast MOS, 85 C and 3.0 V).

The pd row with dvdd up is met at every crossing. The pd bench sets its own
temperatures (-20 C and 85 C), so the cold and hot crossings of one supply
give the same figure. The worst is at 85 C: 0.0066 uA at ss and 3.6 V,
0.043 uA at ff and 3.0 V, 0.057 uA at ff_hot_wcs and 0.0025 uA at
ss_cold_bcs, against at most 2 uA.

The pd row with dvdd at 0 V:

===============  =============  =============
Crossing         -20 C          85 C
===============  =============  =============
ff_hot_nodvdd    0.0027 uA      0.0080 uA
ss_cold_nodvdd   0.0010 uA      0.0033 uA
===============  =============  =============

The limit is at most 2 uA. Without dvdd the clk shifter leaves clk_h low,
so the comparator stays in reset, and the pd shifter reaches power-down
with the avdd ramp.
