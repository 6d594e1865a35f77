Noise budget
============

The budget turns the resolution of the modulator into a target for every
cell. It follows the method of "A Tool for Automated Design of Sigma-Delta
Modulators using Statistical Optimization" (Medeiro, Pérez-Verdú,
Rodríguez-Vázquez and Huertas), whose Table I names the cell figures that
feed each error term. Each term is an in-band power at the modulator input,
in V\ :sup:`2` differential, for a -3 dBFS tone (0.25 V\ :sup:`2`).

You run it with::

    make budget

It prints each term, their sum, the SNDR that the sum allows, and the cell
targets. It exits with 1 when the terms miss the 89 dB design target, or
when an input is missing or cannot be read. The inputs are in
``model/budget.toml``: the loop constants, the allocation of each term, the
timing window, a few design shares and the corners that bear on the terms.

Terms
-----

========================  ==========================================================
Term                      How it is computed
========================  ==========================================================
quantization              65,536 cycles of the ideal loop equations with a 4.2 kHz
                          tone (bin 67) at -3 dBFS, coherent, read through the
                          Hann window of the model (Model of errors and noise),
                          every in-band bin but the tone's and the DC bins
kT/C and switch noise     4kT/(Cs OSR), at the corner with the largest T/Cs
OTA1 noise                white density sampled over the closed-loop noise
                          bandwidth and folded into fs/2, plus 1/f noise in band
incomplete settling       residue of each charge transfer, taken as white
harmonic distortion       third harmonic of the OTA1 gain fall with output level
========================  ==========================================================

The quantization term of the ideal loop is 3.1e-11 V\ :sup:`2`, inside its
4e-11 allocation. The rest of that allocation is shared between finite DC
gain (the integrator leakage moves both noise-transfer zeros off z = 1) and
comparator hysteresis.

Targets
-------

Each target is derived in this order, so that later ones can use earlier
results.

1. The sampling capacitor follows from the kT/C allocation at 85 C with the
   capacitor 10% low.
2. The slew rate lets the largest output step of the loop slew within a
   fifth of the 110 ns transfer window. At -3 dBFS OTA1 steps by
   0.5 (x - y), at most 0.5 (1 + 0.708) = 0.854 V differential, which
   needs 38.8 V/us in 22 ns, 19.4 V/us per side. The loop crossover then
   follows from the settling residue that the allocation allows, with a
   slew-then-linear step response, or from the OTA1 settling row of the
   specification (0.1% of a 1 V step in 100 ns), whichever is tighter.
3. The phase margin keeps the envelope of a two-pole response decaying at
   least as fast as the single-pole time constant of step 2.
4. The OTA1 noise density comes from its allocation. The noise bandwidth
   is taken at the fast-corner crossover, 1.7 times the slow one, and the
   1/f corner is allowed up to 8 kHz.
5. The DC gain must hold the leakage term, and its fall with output level
   must hold the distortion term. The gain is allowed to fall by 6 dB at
   0.8 V per side, which sets the gain at rest.
6. OTA2 errors reach the input through the first integrator, so they are
   shaped by (1 - 1/z) and divided by its gain. Its crossover and noise
   follow from that shaping. Its slew rate follows the rule of step 2 on
   its own step, 0.5 (v1 - y), which reaches 0.867 V differential in the
   -3 dBFS record of the ideal loop. That needs 39.4 V/us in 22 ns,
   19.7 V/us per side.
7. Offsets of OTA2 and the comparator move v1 and v2 and use up swing. The
   OTA1 offset and the charge-injection mismatch share the window that the
   DC bench leaves after the ideal loop's own error at +0.15 V.
8. The switch on-resistance keeps the pole of a switch in series with Cs
   above three times the loop crossover.

The macro has no trim, so the model checks the SNDR row with 3-sigma
offsets added (Model of errors and noise). The comparator takes its target
of step 7. OTA1 takes the larger of its step 7 target and the input
``ota1_offset_mv`` (2.5 mV), because a circuit that meets the
specification's OTA1 offset row may carry 2.5 mV.

Results
-------

``make budget`` on the committed inputs prints a total of 2.72e-10
V\ :sup:`2`, 89.65 dB. These are figures of the budget equations, not of a
simulation of the circuit. The model of errors and noise takes each term
from the block simulations of a corner instead (Model of errors and noise).

==========================================  =========
Target                                      Value
==========================================  =========
sampling capacitor, nominal                 1.0 pF
OTA1 loop crossover                         14.6 MHz
OTA1 slew rate per side                     19.4 V/us
OTA1 phase margin                           63 deg
OTA1 input noise at 8 kHz                   35 nV/rtHz
OTA1 DC gain at rest                        74 dB
OTA1 gain at 0.8 V per side                 68 dB
linear swing per side                       0.89 V
OTA1 offset, 3 sigma                        2.1 mV
switch charge-injection mismatch            0.84 mV
switch on-resistance                        1.8 kOhm
OTA2 loop crossover in phase 2              8.0 MHz
OTA2 slew rate per side                     19.7 V/us
OTA2 input noise at 8 kHz                   600 nV/rtHz
OTA2 offset, 3 sigma                        40 mV
comparator decision at 1 mV                 9.8 ns
comparator offset, 3 sigma                  65 mV
==========================================  =========

The circuit is sized with margin over these figures, because each one must
hold at the slow corner. Note that the budget asks for more OTA1 gain at
rest than a folded cascode gives easily (74 dB). The distortion term is
where that gain is spent, and the SNDR model will weigh it against the gain
curve that the transistor benches measure.

Tests
-----

``make unit`` runs the known-answer tests: kT/C of 0.9 pF at 85 C over
OSR 256 is 8.6e-11 V\ :sup:`2`, the ideal loop's quantization at -3 dBFS is
3.1e-11 V\ :sup:`2`, the slew rates per side are 19.4 V/us for OTA1 and
19.7 V/us for OTA2, the offsets for the SNDR row are 2.5 mV for OTA1 and
65.3 mV for the comparator (with the OTA1 input above and below its
target), a synthetic tone in known white noise, the corner choice with
unequal corners in both orders, and missing or garbled inputs and
truncated records, which must fail.
