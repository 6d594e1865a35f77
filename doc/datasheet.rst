sdm datasheet
=============

sdm is the microphone channel of a push-to-talk radio SoC: a second-order,
1-bit, fully differential switched-capacitor sigma-delta modulator on IHP
SG13G2. It samples a differential input at 4.096 MHz and delivers a
bitstream for an 8 kHz band (oversampling ratio 256), which a decimation
filter outside the macro turns into audio samples. Its wake-up sequencer
powers the analog core down between bursts and wakes it in under 2 us,
with valid high at most 1.71 us after en.

The loop follows Boser and Wooley. Both integrators are delaying, with
gains of 0.5 (Cs = 1 pF, Ci = 2 pF per side), and the DAC shares the
sampling capacitors. In units of the differential reference (refp - refn
= 1.0 V), with x the input and y the bit:

.. code-block:: text

   y[n]    = sgn(v2[n])
   v1[n+1] = v1[n] + 0.5 (x[n] - y[n])
   v2[n+1] = v2[n] + 0.5 (v1[n] - y[n])

Full scale (FS) is the differential input range from -1.0 V to +1.0 V. A
bit of 1 stands for +1.0 V, so the mean of the bitstream, mapped from
{0, 1} to {-1, +1}, is the input in units of the reference.

Block diagram
-------------

.. code-block:: text

                 refp refn
                   |   |
                   | vcmgen ---- vcm ------------+----------------+
                   |   |                         |                |
   inp/inn ---> int_sw --> int1_core --v1--> int_sw --> int2_core --v2--> comparator --+
                   ^          (OTA1)             ^         (OTA2)                      |
                   +----- dp/dn (DAC) -----------+                           bit       |
                        bias: ib1, ib2                                                 |
                                                                                       |
   clk ----> seq --gclk--> pd gate --> lvlup --> clkgen --> p1, p2, dp, dn <---- bit --+
   en -----> seq --pd----> lvlup --> bias, vcmgen, integrators                         |
   rst_n --> seq --rst---> lvlup --> integrator and CMFB reset                         |
             seq --valid--> valid                                                      |
                                          dout <-- sg13g2_dfrbp_1 <-- lvldn <-- bit ---+

The analog core (``sdm_core``) runs on avdd with sg13_hv MOS and cap_cmim
capacitors. The sequencer (``seq``), the clock gate, the output register
and the low side of the level shifters run on dvdd with sg13g2_stdcell
cells.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Function
   * - avdd, avss
     - 3.0 to 3.6 V
     - supply
     - analog core
   * - dvdd, dvss
     - 1.2 V
     - supply
     - sequencer, clock gate, output register, shifters. Join dvss to
       avss outside the macro
   * - inp, inn
     - avdd
     - in
     - differential input, common mode 1.5 V, plus or minus 0.5 V each at
       full scale
   * - refp, refn
     - avdd
     - in
     - 2.0 V and 1.0 V reference
   * - clk
     - dvdd
     - in
     - 4.096 MHz, 50% duty cycle. Keep it running in power-down
   * - en
     - dvdd
     - in
     - 1 runs the channel, 0 powers it down. Asynchronous
   * - rst_n
     - dvdd
     - in
     - asynchronous reset of the sequencer, low at power-on
   * - dout
     - dvdd
     - out
     - bitstream, launched on the falling edge of clk. Sample it on the
       rising edge
   * - valid
     - dvdd
     - out
     - dout is valid

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - avdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - dvdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - clk frequency
     -
     - 4.096
     -
     - MHz
   * - refp, refn
     -
     - 2.0, 1.0
     -
     - V
   * - Input common mode
     -
     - 1.5
     -
     - V
   * - Differential input
     - -1.0
     -
     - 1.0
     - V

The macro was verified with a source impedance of 1 kOhm on each input
pin, 20 Ohm and 5 nH on each reference pin, 1 Ohm on each supply, 50 Ohm
and 1 ns edges on clk, en and rst_n, and 50 fF on dout and valid.

Power-up and wake-up
--------------------

Either supply may come up first. While dvdd is absent, the power-down
shifter holds the analog core off, and the clock shifter holds the
comparator in reset. Hold rst_n low at power-on, and keep en low until
both avdd and dvdd are within their ranges, so that the whole reset
sequence runs before valid rises.

When en rises with rst_n high, the sequencer releases pd at once. en then
passes a two-flop synchronizer on clk and opens the clock gate, so the
first edge of the gated clock (cycle 0) comes 2 to 3 clk periods after en.
The integrators stay in reset until cycle 2, and valid rises at cycle 4.

.. list-table::
   :header-rows: 1

   * - State
     - pd
     - rst
     - valid
   * - rst_n low, or en low
     - 1
     - 1
     - 0
   * - en and rst_n high, before cycle 0
     - 0
     - 1
     - 0
   * - cycles 0 and 1
     - 0
     - 1
     - 0
   * - cycles 2 and 3
     - 0
     - 0
     - 0
   * - cycle 4 and later
     - 0
     - 0
     - 1

valid therefore rises 6 to 7 clk periods (1.47 to 1.71 us) after en, 7
periods when en rises just after a clk edge and 6 when it rises just
before one. The bias currents, vcm, both output common modes and both CMFB
control nodes settle within 1% of their running values at most 0.73 us
after en at every corner and crossing that was simulated, and rst is
released 0.98 to 1.22 us after en, so the integrators always leave reset
settled. The wake-up time in the table below also counts any move of those
nodes past their bands after the release. When en falls or rst_n is
asserted, pd and rst rise and valid falls at once, without a clock edge,
and the gated clock stops. A low pulse of en does the same: pd follows en,
and the rise of en that ends the pulse starts a whole wake-up, with rst
released at cycle 2 and valid raised at cycle 4 of the restarted clock.
This was simulated for a 5 ns pulse and a 0.5 ns pulse in conversion at
every corner (the en_pulse bench). The 0.5 ns pulse still reaches the
sequencer's reset, so it too starts a fresh wake-up, and valid stays low
until the bias and the CMFB nodes are back in their bands. Other instants
and widths of the pulse were not simulated. Use dout only while valid is
high, and discard the first output samples of the decimation filter that
span the release of rst.

.. figure:: datasheet_wakeup.png

   Wake-up at tt: en, rst and valid, with vcm, the OTA1 output common
   mode, its CMFB control node and the ib1 bias line. Transistor
   simulation with the extracted OTA1, the wakeup bench of run V (named
   in the README, before int2_core and the comparator were drawn).

Electrical characteristics
--------------------------

The table below gives every row of the specification and the project's
cell rows over the three corners (tt: typical MOS, 3.3 V, 27 C; ss_cold:
slow MOS, resistors and capacitors, 3.0 V, -20 C; ff_hot: fast, 3.6 V,
85 C), and over four mismatch samples at tt where a row takes them. The
typical column is tt. "extracted" means that the drawn cells of the bench
(both integrator cores, the integrator switches and the comparator, and
the clock generator in its own rows) are simulated from their extracted
layouts (capacitance only), and the bias generator, vcmgen, the level
shifters and, in the whole-modulator rows, the clock generator from their
schematics, with estimated wire loads on the routes between the cells. "model" means the Python model of errors and noise fed by
block simulations at the same corner. The thermal part of every model
figure is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient.

.. include:: datasheet_table.rst

The three DC rows read the plain average of the 256 bits that dout
carries at the rising clk edges from the first one after rst falls, one
clk period before valid rises, with a DC input of +0.15 V, where it errs
by -0.0781 %FS at the three corners and by -0.0781 to +0.3125 %FS over the
four mismatch samples (the run named under the table). At other DC inputs the plain average of 256 bits does not
always meet 0.5 %FS, because a 256-bit count moves in steps of 0.39 %FS
and the first integrator's state at the end of the window is not counted.
The model at tt, run over 2001 inputs from -1.0 to +1.0 V in 1 mV steps
for the same 256 bits from the integrators' reset state (``python3 -m
model.transfer tests/cases/blocks_tt.toml --ota1-mv 0 --comparator-mv 0
--samples 0 --span 1.0 --step 0.001``), gives plain-average errors of up
to 0.781 %FS, more than 0.5 %FS at some inputs of 0.495 V or more in
magnitude (within 0.475 %FS up to 0.494 V), while the sinc2 value of the
same bits stays within 0.332 %FS over the whole range. With the OTA1 and
comparator offsets at the corners of a 3-sigma box of 1.153 and 12.77 mV
and at 16 Gaussian draws (``--ota1-mv 1.153 --comparator-mv 12.77``), the
plain average errs by up to 0.822 %FS, and by more than 0.5 %FS at some
inputs of 0.346 V or more in magnitude; the sinc2 value stays within
0.377 %FS up to 0.998 V in magnitude and errs by up to 0.781 %FS at 0.999
and 1.0 V. Of DC inputs, only +0.15 V was converted on transistors.

One row of the table is not met: the rising slew of OTA2 reads 19.2 V/us
at ss_cold against its budget target of 19.7 V/us (the run named under
the table), because the drawn output wiring of int2_core adds about
175 fF to each OTA2 output against the 60 fF that the schematic estimated
(design notes, OTA2 slew on the drawn cell). It stays open in the
sign-off's list of open items.

Signal to noise and distortion
------------------------------

.. figure:: datasheet_spectrum.png

   Output spectrum at the input level of peak SNDR, 65,536 points through
   a Hann window, from the model with the block parameters of the tt
   corner of run V and no added offset. The thermal part is an estimate
   from .noise.

.. figure:: datasheet_sndr.png

   SNDR in 8 kHz against input level at each corner, from the model with
   the block parameters of run V and no added offset. With OTA1 at plus
   and minus 2.5 mV and the comparator at plus and minus 65.3 mV, the
   budget's 3-sigma allocations, the worst peak is 93.6, 94.8 and 92.6 dB
   at tt, ss_cold and ff_hot (the budget bench of run V), against 95.1,
   96.1 and 93.3 dB without. The thermal part is an estimate from .noise.

One period of a 4 kHz sine at -3 dBFS, 1024 cycles from power-down, was
simulated on the transistors at tt, with OTA1 and both integrator
switches extracted (``make sine``, run S, named in the README): the
bitstream holds 512 ones, as the ideal loop on the same input, and its
sinc2-decimated output differs from the ideal loop's by 0.176 %FS rms
and 0.391 %FS at most. The first integrator's outputs stayed at or above
0.747 V, and the run took 13,408 CPU s.

OTA1
----

.. figure:: datasheet_ota1_loop.png

   Loop gain of OTA1 in its integrator feedback in both switch states, at
   tt, with the extracted OTA1 (the ota1_loop bench of run V).

.. figure:: int1_core_layout.png

   Layout of int1_core: OTA1 with its switched-capacitor CMFB and the
   first integrator's capacitors.

.. figure:: int_sw_layout.png

   Layout of int_sw, the switches of one integrator (45.1 by 94.6 um),
   with the P path left of the axis and the N path right of it.

.. figure:: int2_core_layout.png

   Layout of int2_core: OTA2 with its CMFB and the second integrator's
   capacitors (145.4 by 339.2 um).

.. figure:: comparator_layout.png

   Layout of the comparator, mirror-symmetric about its vertical axis
   (72.2 by 142.5 um).

.. figure:: clkgen_layout.png

   Layout of clkgen, the two-phase clock generator, in two rows of
   abutted stages with phase 1 left of the axis and phase 2 right of it
   (143.0 by 24.2 um).

Limitations
-----------

No periodic noise analysis was run, so every noise figure is an estimate
from .noise. The bias generator, vcmgen, both level shifters, the wiring
between the cells and the sequencer are not drawn, so they are simulated
from schematics, with estimated wire loads on the routes. The clock
generator is drawn, but the whole-modulator simulations hold its
schematic, because with its extracted layout the dc run needs reltol
1e-4 at ff_hot and would not fit the CI time. In the whole-modulator simulations the sequencer's
flops run in Icarus Verilog through ngspice's co-simulation, and only its
clock gate, its pd gate and its output drivers are transistors, so the
active power leaves out the switching of its nine flops (about 1 uW at
4.096 MHz from the Liberty figure of 32 fJ a cycle). The power-down current
includes them, because the pd bench simulates the sequencer's gate netlist.
