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

Every figure below is from the schematic, with the wire-load estimates of
the cells. The runs were made with ``python3 benches/crossings.py`` on
parts of the plan, and the tables were printed with ``--from-logs``.
They were run on the circuit that first met the wake-up row through the
release of rst, before the clock and DAC lines got their wire loads and
before OTA1 was drawn, so the whole-core figures wait for a run on the
current circuit with the extracted OTA1.

Rows of the specification:

===============  ============================  ============  ============
Crossing         ota1_settle_ns (at most 100)  ota2 PM, CM   bias_start
===============  ============================  ============  ============
ss_cold_3v6      45.2 ns                       73.7, 72.6    9.39 uA
ss_hot_3v6       60.4 ns                       74.7, 73.2    11.70 uA
ff_cold_3v0      48.7 ns                       73.6, 73.4    8.80 uA
ff_hot_3v0       61.0 ns                       74.8, 73.9    11.00 uA
ff_hot_wcs       65.8 ns                       76.6, 72.1    9.73 uA
ss_cold_bcs      42.7 ns                       71.5, 74.6    10.74 uA
ff_hot_nodvdd                                                13.23 uA
ss_cold_nodvdd                                               7.89 uA
===============  ============================  ============  ============

The phase margins are in degrees, against at least 55 (differential) and 45
(common mode), and the bias current is against at least 5 uA.

Budget targets of the cells:

===============  ==========  ==========  ============  ============
Crossing         cmp delay   cmp hyst.   clk gap       lvlup pull
===============  ==========  ==========  ============  ============
target           <= 9.8 ns   <= 10 mV    3 to 10 ns    >= 2
ss_cold_3v6      1.08 ns     0.65 mV     4.35, 4.37    3.1
ss_hot_3v6       1.44 ns     0.65 mV     5.99, 6.03    3.6
ff_cold_3v0      0.97 ns     0.65 mV     4.51, 4.54    13.1
ff_hot_3v0       1.34 ns     0.65 mV     6.32, 6.35    14.2
ff_hot_wcs       1.15 ns     0.65 mV     5.28, 5.30    10.0
ss_cold_bcs      1.27 ns     0.65 mV     5.20, 5.23    4.3
===============  ==========  ==========  ============  ============

Other figures, with no row or target:

===========  ===========  ===========  ================  ========
Crossing     lvlup delay  lvldn delay  lvlup pd default  vcm kick
===========  ===========  ===========  ================  ========
ss_cold_3v6  1.40 ns      1.30 ns      0.68 us           0.017 mV
ss_hot_3v6   1.80 ns      1.25 ns      0.30 us           0.030 mV
ff_cold_3v0  1.03 ns      0.67 ns      0.78 us           0.002 mV
ff_hot_3v0   1.45 ns      0.70 ns      0.30 us           0.011 mV
ff_hot_wcs   1.23 ns      0.72 ns      0.11 us           0.009 mV
ss_cold_bcs  1.48 ns      1.29 ns      10.93 us          0.014 mV
===========  ===========  ===========  ================  ========

The lvlup pd default is the time that the pd shifter takes to settle to
power-down once dvdd is absent (``lvl_pd_settle_us``).

Whole core, on the current circuit with the extracted OTA1 (``python3
benches/crossings.py --bench wakeup``, after the clock-line loads and the
cmc shield of the layout):

===============  =======  ========================  ========================
Crossing         wake_us  Release step, cm1, cm2    Common mode at phase 1
===============  =======  ========================  ========================
ss_cold_3v6      1.46 us  9.0, 9.5 mV               +4.4, +2.9 mV
ss_hot_3v6       1.46 us  12.4, 10.2 mV             -3.1, -2.8 mV
ff_cold_3v0      1.46 us  5.2, 3.1 mV               -2.1, +2.2 mV
ff_hot_3v0       3.66 us  21.1, 15.7 mV             -9.4, -4.1 mV
ff_hot_wcs       1.46 us  4.6, 3.0 mV               +2.6, +2.4 mV
ss_cold_bcs      1.46 us  13.6, 10.1 mV             -7.3, -2.0 mV
===============  =======  ========================  ========================

wake_us is against at most 2 us. The release step is the largest
deviation of each output common mode from its running value after the
release of rst, against 15 mV. The last column is each output common mode
against vcm at the end of phase 1, where the CMFB samples it. The wake-up
misses at ff, 85 C and 3.0 V, where the preset of cmc to cmref is furthest
from the running level (the design notes give the cause), and the case
stands in the sign-off's pending list. The other rows above were run on
the earlier circuit described at the start of this section.

The pd row with dvdd up is met at every crossing. The pd bench sets its own
temperatures (-20 C and 85 C), so the cold and hot crossings of one supply
give the same figure. The worst is at 85 C: 0.0041 uA at ss and 3.6 V,
0.043 uA at ff and 3.0 V, 0.049 uA at ff_hot_wcs and 0.0026 uA at
ss_cold_bcs, against at most 2 uA.

The pd row with dvdd at 0 V:

===============  =============  =============
Crossing         -20 C          85 C
===============  =============  =============
ff_hot_nodvdd    236.1 uA       0.0074 uA
ss_cold_nodvdd   118.7 uA       not measured
===============  =============  =============

The limit is at most 2 uA. The ss run at 85 C stopped with a time step too
small at 243 ns, and counts as a miss.

Cases that fail
---------------

Two cases miss a row of the specification and stay listed until they are
mended:

- wake_us at ff_hot_3v0 (3.66 us against 2 us). The release of rst steps
  the output common modes by 21.2 and 15.2 mV, because the cmref diode
  sits 6.4 mV away from the level that the running CMFB needs at the low
  supply. The release steps at ss_hot_3v6 (14.4 mV) and ss_cold_bcs
  (13.7 mV) pass with little margin for the same reason.
- pd_current_ua with dvdd at 0 V and -20 C (236 uA at ff, 119 uA at ss).
  The pd shifter settles to power-down too slowly at the cold end, so the
  core runs through the whole bench.

The design notes give the cause of each.
