Model of errors and noise
=========================

The model runs the loop equations of the modulator with the errors of its
blocks, each taken from a transistor simulation of that block at the same
corner. In units of the differential reference (1.0 V):

.. code-block:: text

    y[n]    = sgn(v2[n])
    v1[n+1] = v1[n] + 0.5 (x[n] - y[n])
    v2[n+1] = v2[n] + 0.5 (v1[n] - y[n])

Each integrator update is a charge transfer of the OTA in its feedback, so
the summing node ends the transfer at the input that the OTA needs for its
new output. You can read that input off the DC sweep of the OTA, and
charge conservation gives

.. code-block:: text

    v' + (Ci + Cs + Cp)/Ci e(v') = v + (Ci + Cp)/Ci e(v) + 0.5 (u + offset)

where e(v) is the differential input that holds output v and u is the
integrator input. A linear OTA of gain A has e(v) = v/A, which moves the
pole of each integrator to about 1 - 0.5/A. The sweep ends where the bench
stops, and the model clips there.

The code is in ``model/modulator.py`` (loop, noise, terms),
``model/spectrum.py`` (coherent FFT) and ``benches/blocks.py`` (block
decks).

Block figures
-------------

=============================  ==============================  ==========================================
Figure                         Bench                           Use in the model
=============================  ==============================  ==========================================
OTA1 DC curve, gain at rest    ota1_gain                       e(v) of the first integrator, offset
OTA2 DC curve, gain at rest    ota2_gain                       e(v) of the second integrator, offset
comparator offset, hysteresis  cmp_hyst                        decision threshold and band
slew rate, time constant       ota1_settle                     residue of each transfer
OTA1 white and 1/f noise       ota1_noise (8 kHz and 1 MHz)    input-referred noise sequence
Cs at the corner               sampling_cap                    kT/C
=============================  ==============================  ==========================================

The slew rate is the steepest slope of the 1 V step in ota1_settle, and the
time constant is a fit of the tail between 1% and 0.03% of the step. Each
transfer leaves the residue of a slew-then-linear step in the 110 ns
window. The white density and the 1/f corner follow from the two .noise
points, with the density taken as white^2 (1 + fc/f).

The thermal noise is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The model
adds a Gaussian sequence with a fixed seed at the input. Its variance is
4kT/Cs for kT/C (both sides and both phases) plus the OTA1 white density
over the closed-loop noise bandwidth 1/(4 tau), and the 1/f part of OTA1
is shaped onto it without folding.

SNDR and terms
--------------

Every record is 65,536 points long, with the tone at bin 67 (4.19 kHz).
An odd bin is coprime with the record, so the tone is coherent. The record
is still read through a periodic Hann window, because the loop starts from
reset and an integrator offset leaves v1 at the end of the record unlike its
start. The quantization pattern is then not periodic in the record, and
without a window its large noise near fs/2 leaks into the band as a flat
floor. A settled start would not cure that, because the end of the record
stays wherever the loop leaves it. The window's sidelobes fall fast enough
to keep that noise out of the band, at the cost of the bins listed below.

============================  ================================================
Bins                          Contents
============================  ================================================
0 and 1                       DC, where an offset reads at its own size
66 to 68                      the tone
2 to 128, less 66 to 68       in-band noise and distortion (125 Hz to 8 kHz)
============================  ================================================

Each bin is divided by the window's noise bandwidth (1.5 bins), so a sum
over bins is the power of the record. SNDR is the tone's three bins against
the noise bins. Bin 1 (62.5 to 125 Hz) leaves the band with the DC. It holds
next to no shaped quantization noise, and its expected share of the thermal
estimate is about 4% at tt (0.2 dB, all of it flicker noise), within the
spread of one seeded noise record. The check that the tone is
coherent reads the spectrum without a window, where a tone off its bin by
0.01 bin shows most clearly. The peak SNDR is the best of -6 to -1 dBFS in
1 dB steps.

Each budget term comes from a run with that term alone at -3 dBFS:

================  ===========================================================
Term              How it is taken
================  ===========================================================
quantization      in-band noise of the loop with both OTAs at their gain at
                  rest, the offsets, the hysteresis and the clipping
settling          in-band power of the residues, referred to the input
thermal           in-band power of the noise sequence (estimate from .noise)
distortion        in-band power of the difference between OTA1's DC curve
                  and its gain at rest, referred to the input (OTA2's curve
                  acts in the same run, but its error is shaped)
================  ===========================================================

Note that the harmonics of the 4.19 kHz tone fall beyond the band, so the
distortion term holds only what the curves move into the band. A tone at
bin 41 (2.56 kHz) puts its third harmonic in band, and there the ideal loop
alone shows 1.5e-10 V\ :sup:`2` of third harmonic at -3 dBFS and
4.3e-9 V\ :sup:`2` at -1 dBFS, which the budget does not carry.

Untrimmed offsets
-----------------

The macro has no trim, so the SNDR row must hold with the offsets that the
cells may carry. The budget bench adds 3-sigma offsets to the corner's own
figures and runs the whole sweep again for each case:

=====================  ========================================================
Offset                 3-sigma value
=====================  ========================================================
OTA1                   2.5 mV, the specification's OTA1 offset row, which is
                       above the 2.1 mV that the DC window derives
comparator             65.3 mV, the target of the noise budget
=====================  ========================================================

Each offset runs alone and both run together, of both signs, which makes
eight sweeps beside the offset-free one. Each case keeps its own peak over
the six levels, and ``sndr_db`` is the lowest of the nine peaks. On the
ideal loop at -3 dBFS the reading moves by an offset only through the
quantization pattern (99.0 dB without offset, 100.0 and 103.1 dB with
+0.1 and +1 mV on OTA1), and the offset appears in bins 0 and 1 at its own
size. A comparator offset beyond the OTA2 swing stops the loop on one
decision, and that case reads 0 dB.

Running it
----------

The ``budget`` bench runs the block decks at a corner through signoff,
writes their figures to ``blocks.toml`` in its run folder, and runs the
model::

    signoff sim signoff/sdm.toml budget --corner tt --samples 0

It prints these figures:

============================  ================================================
Figure                        Meaning
============================  ================================================
sndr_db                       lowest peak SNDR of the offset-free sweep and
                              the eight offset cases
peak_level_dbfs               level of that peak
sndr_worst_ota1_mv            OTA1 offset added in that case (0 when the
                              offset-free sweep is the lowest)
sndr_worst_comparator_mv      comparator offset added in that case
sndr_offset_free_db           peak SNDR without added offsets
quantization_snr_db and so    each term at -3 dBFS as the SNR that it would
on                            allow alone, without added offsets
============================  ================================================

A run takes about 1.5 CPU minutes a corner, of which the offset cases take
about 35 s. Any ngspice error or missing figure stops the bench with exit 1.

``make model`` runs the ideal loop, and ``python3 -m model.modulator
FILE`` runs the model on a parameter file that a bench wrote. Add
``--offsets`` to run the offset cases too.

The ``dc`` bench runs the whole-modulator deck through the same composer,
prints the DC figures of the bitstream, and prints ``agreement_pct_fs``.
That is the model's sinc2 value for the same 256-cycle input, started from
reset with the corner's ota1_gain, ota2_gain and cmp_hyst figures, against
the transistor run's sinc2 value, in %FS. The comparator leaves reset with
the decision on v2 = 0 and its offset alone, which puts the model's first
bit on the transistor run's first bit.

``python3 -m model.transfer FILE --ota1-mv X --comparator-mv Y`` sweeps the
model's DC transfer over plus and minus 0.3 V with the corners of the
3-sigma offset box and 16 Gaussian draws.

Results
-------

Every figure below comes from the model, fed by the budget bench with
int1_core extracted and the other cells from their schematics
(``signoff sim signoff/sdm.toml budget --corner CORNER --samples 0 -j 1``,
and ``--corner ff_hot --at vdd=3.0`` for the last column). The last column
was run on commit 1522864 and the others on commit fcd8478, which differs
only in the reading of a loop stuck on one decision, a case that none of
these runs met.

=======================================  ===========  ===========  ===========  ===============
Figure                                   tt           ss_cold      ff_hot       ff, 85 C, 3.0 V
=======================================  ===========  ===========  ===========  ===============
peak SNDR, worst case (dB)               93.9         94.6         93.0         92.7
level of that peak (dBFS)                -2           -2           -2           -1
OTA1 and comparator offsets added (mV)   -2.5 and 0   +2.5 and     -2.5 and     0 and +65.3
                                                      -65.3        -65.3
peak SNDR without added offsets (dB)     94.5         95.4         94.0         93.7
level of that peak (dBFS)                -3           -3           -2           -2
quantization alone (dB)                  99.7         100.4        100.2        101.2
settling alone (dB)                      196          188          202          204
thermal alone, estimate (dB)             94.7         95.9         93.2         93.2
distortion alone (dB)                    144          141          141          139
OTA1 gain at rest (dB)                   80.3         80.7         80.0         79.0
OTA1 gain at 0.8 V a side (dB)           77.0         77.4         75.7         74.5
OTA2 gain at rest (dB)                   76.8         76.7         76.9         76.2
OTA1 time constant (ns)                  9.92         10.89        9.43         9.29
OTA1 white noise (nV/rtHz)               13.1         11.2         15.6         15.8
OTA1 1/f corner (kHz)                    24.5         26.7         29.0         27.0
=======================================  ===========  ===========  ===========  ===============

The thermal term sets the SNDR at every corner. The added offsets lower the
peak by 0.6 to 1.0 dB. They act through the quantization pattern, which
moves the SNDR of one level by about 1 dB either way without any offset,
so the worst case is the lowest of nine such readings rather than a trend
with the size or sign of the offsets. The comparator reads 0.30 mV of
offset and 0.65 mV of hysteresis at every corner, which is the resolution
of the cmp_hyst ramp.

The model's sinc2 value at +0.15 V is 0.150024 V at every corner. Against
the bits of the last CI run it agrees within 0.031 %FS at tt, 0.024 %FS at
ss_cold, 0.031 %FS at ff_hot and 0.018 to 0.067 %FS for the four mismatch
samples, the samples read with the nominal tt figures. The dc bench itself
(``signoff sim signoff/sdm.toml dc --corner tt --samples 0``, extracted
OTA1) prints ``agreement_pct_fs = 0.0305`` at tt, from the transistor
sinc2 value of 0.150635 V.

Tests
-----

``make unit`` runs the known-answer tests of the model: a coherent tone in
white noise of known density within 0.2 dB (averaged over 16 records), a
tone in its three bins and a DC level in its two, a strong tone beyond the
band and off its bin that must stay out of the band, a harmonic on its bin
with its level, the ideal loop's quantization term, the pole at 1 - 0.5/A,
the settling residue, offsets of both signs, OTA1 offsets of 0.1 and 1 mV
of both signs within 1 dB of the offset-free SNDR and at their size in the
DC bins, hysteresis, clipping, the noise densities, the peak of the sweep
and the worst offset case in both orders, a loop stuck on one decision, and
the failures of a record that is not 65,536 points long, a tone that is not
coherent or whose bins leave the band, and a garbled or missing parameter
file. The inputs are in ``tests/cases``.
