# sdm: second-order sigma-delta modulator on IHP SG13G2

sdm is a hard macro for the microphone channel of a push-to-talk radio SoC.
It is a second-order, 1-bit, fully differential switched-capacitor
sigma-delta modulator (Boser and Wooley, both integrators delaying, gains
0.5 and 0.5) sampled at 4.096 MHz for an 8 kHz band, so the oversampling
ratio is 256. The analog core runs on avdd (3.0 to 3.6 V) with sg13_hv MOS
and cap_cmim capacitors, and the control logic on dvdd (1.2 V) with
sg13g2_stdcell cells. It powers down between bursts and wakes in
microseconds.

This tree holds every analog cell as a transistor-level xschem schematic,
the modulator core (`sdm_core`) and the top level (`sdm`) in SPICE, both
integrator cores with their OTAs, CMFB and capacitors (`int1_core`,
`int2_core`), the integrator switches (`int_sw`), the comparator and the
clock generator (`clkgen`) drawn in Magic, the
wake-up sequencer (`seq`) in SystemVerilog with its testbench and its run
through the stock OpenROAD flow, a bench for every transistor row of the
specification and for every cell target of the noise budget, the budget,
the Python model of errors and noise, and the datasheet
(`doc/datasheet.rst`). Open items stand in `signoff/pending`.

## Block diagram

```
          refp refn
            |   |
            | vcmgen --- vcm ------------------+-----------------+
            |   |                              |                 |
inp/inn --> int_sw --> int1_core (OTA1) --v1--> int_sw --> int2_core (OTA2) --v2--> comparator --+
            ^  ^          ^                     ^  ^          ^                       (StrongARM)  |
            |  |          |                     |  |          |                                    |
            |  +-- dp/dn -+---------------------+--+          |                          bit       |
            |          bias (beta multiplier) --ib1-----------ib2                                  |
            |                                                                                      |
clk --> and2 (pd gate) --> lvlup --> clkgen --> p1, p1d, p2, p2d, dp, dn <--------- bit -----------+
pd  --> lvlup --> pd_h (bias, vcmgen, integrators)                                                 |
rst --> lvlup --> rst_h (integrator and CMFB reset)                                                |
                                                 dout <-- sg13g2_dfrbp_1 <-- lvldn <---- bit ------+
```

## Results

Source "extracted" means that int1_core and int2_core (the OTAs with
their CMFB and capacitors), both copies of int_sw and the comparator are
simulated from their extracted layouts (capacitance only) wherever a
bench holds them, and the bias generator, vcmgen and the level shifters
from their schematics, with estimated wire loads on the routes between
the cells. clkgen is drawn, and its own rows come from its extracted
layout, but the benches of sdm simulate it from its schematic (the
pending list gives the reason). The peak SNDR comes from the model, fed by block simulations
of the same corner, and its thermal part is an estimate from .noise. The
runs are named below the table.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| DC error of sdm from power-down, +0.15 V, 256 cycles | -0.5 to 0.5 %FS | -0.078 %FS (147 ones) | tt, ss_cold, ff_hot | extracted | V |
| DC error with mismatch, four samples | -0.5 to 0.5 %FS | -0.078 %FS in each | tt | extracted | V |
| rst and valid in the dc run | cycles 2 and 4 | 2 and 4 in every run | | extracted | V |
| Model against transistors, sinc2 of the dc run | at most 0.5 %FS | 0.031 %FS (0.024 at tt) | ff_hot | model, extracted | V |
| Wake-up of sdm from en, en 2 ns after a clk edge | at most 2 us (1 us stretch) | 0.645 us (0.45 at ff_hot) | ss_cold | extracted | V |
| Wake-up of sdm from en, en 3 ns before a clk edge | at most 2 us | 0.734 us | ss_cold | extracted | V |
| en to valid, en after and before a clk edge | at most 2 us | 1.709 and 1.471 us | ss_cold | extracted | V |
| Release of rst over the settling, both from en, en after and before a clk edge | at least 1.25 | 1.89 and 1.34 | ss_cold | extracted | V |
| Wake-up after a 5 ns low pulse of en in conversion, from the rise of en that ends it | at most 2 us | 0.45 us, valid 1.645 us after it | ss_cold | extracted | V |
| Wake-up after a 0.5 ns low runt of en in conversion | at most 2 us | fresh wake-up at every corner, 0.315 us, valid 1.651 us after it | tt, ss_cold | extracted | V |
| Wake-up at the six crossings of the ranges, en after and before a clk edge | at most 2 us, release at least 1.25 S | 0.612 us (en before the edge), release 1.61 S, step 14.2 of 15 mV at ff_hot_3v0 | all six | extracted | X |
| Power-down current of sdm, clk running | at most 2 uA | 0.71 uA | ff_hot, 85 C | extracted, sequencer gate netlist | V |
| Power-down current of sdm_core with dvdd at 0 V | at most 2 uA | 0.0080 uA | ff, 85 C, bcs | extracted | M |
| Active power of sdm | at most 3.3 mW | 1.99 mW | tt | extracted | V |
| Peak SNDR in 8 kHz, -6 to -1 dBFS, worst with OTA1 at plus and minus 2.5 mV and the comparator at plus and minus 65.3 mV | at least 80 dB (86 dB stretch) | 92.6 dB at -3 dBFS, with -2.5 and -65.3 mV (93.3 dB without offsets) | ff_hot | model | V |
| Peak SNDR at ff, 85 C and 3.0 V, with the offsets | recorded | 92.7 dB at -1 dBFS | ff_hot, 3.0 V | model | B |
| Bias current after a supply ramp | at least 5 uA | 15.7 uA | ss_cold | schematic | V |
| OTA1 settling, 0.1% of 1 V, int1_core and int_sw drawn | at most 100 ns | 80.8 ns | ss_cold | extracted | V |
| OTA1 single-ended slew, rising and falling | at least 19.4 V/us | 20.6 and 21.9 V/us | ss_cold | extracted | V |
| OTA2 single-ended slew, rising and falling | at least 19.7 V/us | 21.4 and 31.5 V/us | ss_cold | extracted (int_sw) | V |
| OTA1 phase margin, lower phase | at least 55 deg | 84.2 deg | ff_hot | extracted | V |
| OTA1 CM phase margin | at least 45 deg | 75.5 deg | tt | extracted | V |
| OTA2 phase margin, lower phase | at least 55 deg | 79.4 deg | ff_hot | extracted (int_sw) | V |
| OTA2 CM phase margin | at least 45 deg | 61.2 deg | ss_cold | extracted (int_sw) | V |
| OTA1 input noise at 8 kHz (.noise estimate) | at most 40 nV/rtHz | 33.5 nV/rtHz | ff_hot | extracted | V |
| OTA1 gain at rest, AC point (budget) | at least 74 dB | 80.0 dB; 79.7 to 81.0 dB over 16 samples at tt | ff_hot | extracted | V, G |
| OTA1 gain at 0.8 V per side, AC point (budget) | at least 68 dB | 75.7 dB; 76.4 to 77.6 dB over 16 samples at tt | ff_hot | extracted | V, G |
| OTA1 offset, 3 sigma, 16 samples (budget) | at most 2.5 mV | 1.15 mV | tt | extracted | V |
| Comparator offset, 3 sigma, 16 samples (budget) | at most 65 mV | 8.57 mV | tt | extracted | W |
| Comparator decision at 1 mV (budget) | at most 9.8 ns | 4.71 ns | ss_cold | extracted | W |
| Comparator hysteresis, bisection to 12.2 uV | at most 10 mV | -0.037 mV (three steps) | tt | extracted | W |
| Non-overlap gaps, lines loaded as in sdm_core | 3 to 10 ns | 5.83 and 5.87 ns; 5.08 ns at ff, -20 C and 3.0 V | ff_hot | extracted clkgen | W, H |
| Slowest internal edge of clkgen over the slowest phase-line edge | at most 1 | 0.79 (0.309 against 0.421 ns at tt) | ff_hot, ff_hot_wcs | extracted clkgen | W, H |
| Up-shifter and down-shifter delay | at most 9.8 ns | 1.57 and 1.29 ns | ss_cold | schematic | V |
| pd shifter with dvdd at 0 V | at least 0.9 of avdd | 1.0 | every corner | schematic | V |
| vcm shift under the sampling kicks | at most 1.5 mV | 0.018 mV | ss_cold | schematic | V |
| Bias current change with output level | at most 1% | 0.25% | ss_cold | schematic | V |
| int1_core DRC, LVS, area | clean | clean, 78,420 um2 | | layout | W |
| int_sw DRC, LVS, area | clean | clean, 4,270 um2 | | layout | W |
| int2_core DRC, LVS, area | clean | clean, 49,357 um2 | | layout | W |
| Comparator DRC, LVS, area | clean | clean, 10,319 um2 | | layout | W |
| clkgen DRC, LVS, area | clean | clean, 3,460 um2 | | layout | W |
| OTA2 phase margin on the drawn int2_core and int_sw | at least 55 deg | 78.5 deg | ff_hot | extracted | W |
| One period of 4 kHz at -3 dBFS, 1024 cycles from power-down | recorded | 512 ones, as the ideal loop; sinc2 difference from the model's ideal loop 0.176 %FS rms, 0.391 %FS peak; lowest v1 0.747 V (P) and 0.779 V (N); 13,408 CPU s | tt | extracted | S |
| Sequencer testbench, failed checks | 0 | 0 on the RTL and the gate netlist | | logic | V |
| Sequencer outputs unknown after reset | 0 | 0 | | logic | V |
| Sequencer setup slack, 5% derate | at least 0 ns | 241.7 ns | slow Liberty, 1.08 V, 125 C | routed, RCX | V |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.101 ns | fast Liberty, 1.32 V, -40 C | routed, RCX | V |
| Sequencer route violations | 0 | 0 | | routed | V |

- W: `.ci/run` on a clean clone of commit 45377e4 with an empty HOME and
  the shared folder beside it: SIGNOFF PASS for clkgen (gaps and edge
  ratio on the extracted cell), comparator (decision, offset over 16
  samples and hysteresis on the extracted cell, layout fault caught),
  int1_core and int2_core (ota2_pm_deg on the extracted cell); SIGNOFF
  FAIL for sdm, 39 of 41 items, because ota2_slew_rise_v_us read 19.23
  V/us at ss_cold on the extracted int2_core, the pd run at ss_cold and
  -20 C stopped at reltol 1e-3 (now back at 1e-4), and the OTA2 fault
  left sndr_db with no value rather than failing it (both now in the
  pending list). 4217 s of wall time on 8 cores, 448 CPU minutes, each dc
  run 3292 to 3487 CPU seconds of ngspice analysis.
- Rows still marked V come from the netlist before int2_core and the
  comparator were drawn and clkgen rebuilt; the CI run of the final commit
  (75469d7) repeats them on the current netlist.
- V: `.ci/run` on a clean clone of commit d017829 with an empty HOME and
  the shared folder beside it: rc 0, signoff/int1_core.toml SIGNOFF PASS
  (drc, lvs, pex, OTA1 settling on the drawn cells and the layout fault),
  signoff/sdm.toml SIGNOFF PASS, 46 of 46 rows, with its three planted
  faults caught. It took 4597 s of wall time on 8 cores, beside the sine
  run (run S below), and 503 CPU minutes, and each dc run 3987 to 4158 CPU
  seconds of ngspice analysis (4234 to 4404 in the CI run of commit 5fbc712, with the
  plain clk). The later commits change documents and the pending list.
- X: `signoff sim benches/crossings.toml wakeup` and `en_pulse` at each
  crossing on commit 40a90f6, and again on commit 427b9ee with the
  segmented clk, which gave the same figures and finished at ss_cold_3v6
  where the earlier deck had stopped, outside CI (Crossings of the
  ranges).
- G: `signoff sim signoff/sdm.toml ota1_gain --corner tt --samples 16` on
  commit bfbca7e, outside CI.
- M: `make crossings` on commit 5fff7dc, outside CI, before the top level.
- S: `make sine` on commit a312c1a (the circuit and decks of run V, with
  clk drawn as ten straight pieces an edge), at reltol = 1e-4, outside
  CI: 1024 cycles to the end in 13,408 CPU seconds of ngspice analysis
  (1,055,898 accepted and 398,409 rejected points), beside run V and
  other simulations. The earlier sine figure (commit 785c1a9, 512 ones,
  0.165 %FS rms) came from the circuit before the wake-up and offset
  fixes.
- H: `signoff sim benches/crossings.toml clk_gap` at each of the six
  crossings on commit 92a6f1b, with clkgen extracted, outside CI.
- B: `signoff sim signoff/sdm.toml budget --corner ff_hot --at vdd=3.0
  --samples 0 -j 1` on commit 1522864, before the gain benches read AC
  points, outside CI. The figures and terms are in Model of errors and
  noise.

The configurations run at reltol = 1e-4 with gear integration, which
settling to 0.1% and .noise need. The whole-modulator decks with the
co-simulated sequencer (dc, wakeup, en_pulse, power and sine) set
reltol = 1e-3 and trtol = 10 in their own options; the pd deck, which
holds the sequencer's gate netlist, stopped at ss_cold and -20 C with
that setting and keeps 1e-4. Each dc run then takes 55 to 58 CPU
minutes with seven side by side on 8 cores, against 66 to 69 before and
the plan's 10-minute allocation, and CI 70 minutes (run W; the pending
list keeps the item open). That setting loses no run because no node inside clkgen
edges slower than the phase lines (row clk_internal_edge_ratio), so the
step never grows across a delay line and then carries the phase cores
through their edges whole, which is how the MOS model used to return NaN
after a wild Newton iterate. It was chosen on a 30-cycle cut of the dc
deck on the cells as sdm simulates them, run ten times a corner with the rise of en
moved 20 ns each time and at the four mismatch samples, every run to its
end with a trap on invalid floating-point operations silent and with the
bits of the reltol = 1e-4 reference; trtol = 20 stopped twice in ten
(design notes, DC bench run time, fifth round). Every deck with the
sequencer draws clk as ten straight pieces an edge and avdd's ramp as
fifty, each a breakpoint, which keeps every step from crossing a logic
cell's switching point, or the resolution of the delay lines near the
threshold, whole (design notes, Segmented clk adopted against the
collapsed time step). The crossings of the ranges have their own document,
Crossings of the ranges.

## Layout

Five cells are drawn in Magic by the scripts in `layout/`, each with the
kit's device generators, guard rings and every port labelled on metal.
DRC (the kit's KLayout deck) and LVS (netgen against the schematic) pass
on each in CI, and the extracted netlists (capacitance only) stand in
every bench that holds the cell, except clkgen in the benches of sdm. The areas are signoff's figures from the
LVS check.

| Cell | Contents | Area | Picture |
|---|---|---|---|
| int1_core | OTA1, its CMFB and the first integrator's capacitors | 78,420 um2 | `doc/int1_core_layout.png` |
| int_sw | switches of one integrator, two copies in `sdm_core` | 4,270 um2 | `doc/int_sw_layout.png` |
| int2_core | OTA2, its CMFB and the second integrator's capacitors | 49,357 um2 | `doc/int2_core_layout.png` |
| comparator | StrongARM comparator and NAND latch, mirror-symmetric about one axis | 10,319 um2 | `doc/comparator_layout.png` |
| clkgen | two-phase clock generator, two rows of abutted stages | 3,460 um2 | `doc/clkgen_layout.png` |

The bias generator, vcmgen, both level shifters and the wiring between
the cells are simulated from their schematics; the routes of the clock,
DAC and bit lines between the cells carry the wire estimates of
`spice/sdm_core.spice`.

## Ports

`sdm` is the macro. `sdm_core` is the analog core that it contains, with
pd, rst and clk driven by the sequencer.

| Port | Domain | Direction | Function |
|---|---|---|---|
| avdd, avss | 3.0 to 3.6 V | supply | analog core |
| dvdd, dvss | 1.2 V | supply | logic and shifters; dvss is joined to avss outside the macro |
| inp, inn | avdd | in | differential input, common mode 1.5 V, plus or minus 0.5 V each at full scale |
| refp, refn | avdd | in | 2.0 V and 1.0 V reference |
| clk | dvdd | in | 4.096 MHz, 50% duty cycle, running in power-down |
| pd | dvdd | in | power-down, high opens every branch (from the sequencer in `sdm`) |
| rst | dvdd | in | integrator and CMFB reset, released at cycle 2 of the sequencer, 4 to 5 cycles after pd falls (from the sequencer in `sdm`) |
| dout | dvdd | out | bitstream, launched on the falling edge of clk, sampled on the rising edge |
| en | dvdd | in | `sdm` only: 1 runs the channel. en must stay low until both avdd and dvdd are in range, so that the full reset sequence runs before valid rises |
| rst_n | dvdd | in | `sdm` only: asynchronous reset of the sequencer, low at power-on |
| valid | dvdd | out | `sdm` only: dout is valid |

## Wake-up sequencer

`seq` (`rtl/seq.sv`) runs on dvdd from sg13g2_stdcell cells and drives pd
and rst of `sdm_core`. Its gated clock `gclk` drives the clk port of
`sdm_core`, so the dout register stops in power-down. clk runs at
4.096 MHz in power-down too, and only the two synchronizer flops and the
clock gate (sg13g2_lgcp_1) see it then.

While rst_n or en is low, every flop is held in reset. pd is released as
soon as en and rst_n are both high. en then passes the two-flop
synchronizer and opens the clock gate, so the first rising edge of gclk
(cycle 0) comes 2 to 3 clk periods after en. A 3-bit counter on gclk
times the rest.

| Cycle of gclk | pd | rst | valid |
|---|---|---|---|
| reset, or en low | 1 | 1 | 0 |
| before cycle 0 (en and rst_n high) | 0 | 1 | 0 |
| 0 and 1 | 0 | 1 | 0 |
| 2 and 3 (from 0.49 us after cycle 0) | 0 | 0 | 0 |
| 4 and later | 0 | 0 | 1 |

valid therefore rises 6 to 7 clk periods (1.47 to 1.71 us) after en. The
release at cycle 2 comes 0.98 to 1.22 us after en, at least 1.25 times the
settling of the bias, vcm, both output common modes and both CMFB control
nodes measured from en at every corner and crossing (0.733 us worst, at
ss_cold with en just before a clk edge; design notes, Release of rst and
valid).

When en or rst_n falls, pd and rst rise and valid falls at once, without a
clock edge. The counter saturates at 4. Counts 5 to 7 cannot be reached,
and if one is entered, the next edge of gclk sets a fault flop that holds
pd, rst and valid in power-down until en or rst_n falls, even if the count
returns into range.

| Port | Direction | Function |
|---|---|---|
| clk | in | 4.096 MHz, 50% duty cycle |
| en | in | 1 runs the channel, asynchronous |
| rst_n | in | asynchronous reset, low at power-on |
| pd | out | power-down of `sdm_core` |
| rst | out | integrator and CMFB reset of `sdm_core` |
| valid | out | dout is valid |
| gclk | out | gated clock for `sdm_core` |

| Register | Bits | Clock | Contents |
|---|---|---|---|
| sync | 2 | clk | synchronized en |
| count | 3 | gclk | cycles since cycle 0, saturating at 4 |
| released | 1 | gclk | rst released (rst is its inverse) |
| valid | 1 | gclk | valid |
| fault | 1 | gclk | the counter held an unreachable count |

pd, rst and valid are free of glitches. valid comes straight from a flop,
rst through one inverter from a flop, and pd from one gate (sg13g2_nand3b_1,
instantiated by name so that synthesis keeps it) whose inputs are en, rst_n
and the fault flop.

`make seq` synthesises `seq` with Yosys at the typical Liberty and writes
`build/seq/seq.v` and `build/seq/seq.spice`, the subcircuit
`seq clk en rst_n pd rst valid gclk dvdd dvss` with the kit's cells:
25 cells and 366 transistors. The testbench (`benches/seq_tb.sv`, run by
`benches/seq_bench.py`) checks both netlists against a reference model
every half cycle, and `benches/seq_flow.sh` takes `seq` through the stock
flow in `$FLOW_HOME` into `build/seq/flow`.

In the whole-modulator benches the sequencer is simulated in two ways.
The wakeup, en_pulse, power and dc decks and the sine run include
`spice/seq_cosim.spice`, in which the flops of `rtl/seq.sv` run in Icarus
Verilog through ngspice's co-simulation (`rtl/seq_cosim.sv`, compiled by
`make seq`), while the clock gate, the pd gate, the rst inverter and
buffers on the flop outputs are the kit's transistor cells. Each of these
decks sets `xtrtol` to the trtol of its options line, because ngspice
otherwise cuts the truncation-error tolerance of the whole circuit to 1
once a deck holds an XSPICE instance, which doubles the time points of
the analog core. The pd deck includes the gate netlist
`build/seq/seq.spice`, so that the synchronizer flops and the clock gate,
which see clk in power-down, draw their real current. With a plain
clk source the gate netlist stopped the whole modulator on a collapsed
time step at the first falling clk edges after the clock gate opened, and
the same NaN out of the MOS model stopped co-simulated decks more rarely
(design notes, NaN at a falling clk edge). With the segmented clk that
every such deck now carries, 3 and 3.5 us cuts on the gate netlist ran to
their end; no full-length whole-modulator run on the gate netlist was
made.

## Tools

The project needs these tools on PATH, with the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`:

- `signoff`, the project's sign-off command. Only a run whose last line
  is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
  stands in `signoff/pending`.
- ngspice 45 and xschem.
- Icarus Verilog (iverilog, vvp), Yosys, OpenROAD and the stock
  OpenROAD flow in `$FLOW_HOME` with its ihp-sg13g2 platform.
- Python 3.11 with numpy and pytest (`requirements.txt`).

## Commands

Run the main job, the DC conversion of `sdm` from power-down through the
sequencer at the typical corner, with the model's reading of the same
input. It takes about an hour and prints the simulated time every 16
gated clock cycles while it runs, and the figures at the end:

    make dc

Run the tests (unit tests, `signoff run` on each configuration in
`signoff/`, then the list of open items):

    make test

Other targets: `make budget` prints the noise budget, `make model` runs
the model on the ideal loop, `make netlist` writes the leaf netlists from
the schematics into `build/xschem`, `make seq` writes the gate and SPICE
netlists of the sequencer and its co-simulation image into `build/seq`,
`make layout` draws int1_core, int_sw, int2_core, the comparator and
clkgen into `build/layout` (Magic, seconds each), `make layout_png`
renders a picture of each into `doc/` (`doc/CELL_layout.png`) with
KLayout's Python module (`PYTHON_EXE`), `make datasheet` writes the datasheet's table and
curves from the last sign-off run in `build/signoff` and the model
(`RUN="..."` names the run under the table), `make crossings` runs the
shortest bench of each cell at the crossings of the ranges on the
schematics, two simulations at a time, and `make sine` runs one period of
a 4 kHz sine at -3 dBFS (1024 cycles, about three and a half times the CPU of the dc
run at the typical corner; `CORNER=ff_hot make sine` at another corner).
Both `make dc` and `make sine` print their progress as they run.

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cell schematics |
| `rtl/` | the sequencer in SystemVerilog, its synthesis script and SPICE writer |
| `layout/` | the Magic scripts that draw int1_core, int_sw, int2_core, the comparator and clkgen, and their renderer |
| `spice/` | the top level `sdm`, the modulator core `sdm_core` and the co-simulation view of the sequencer |
| `benches/` | ngspice decks and their post-processing, the block and model benches, the sequencer testbench and flow |
| `model/` | noise budget, loop equations, model of errors and noise, coherent FFT, bitstream figures |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | unit tests and planted faults |
| `doc/` | budget guide, model guide, design review, design notes, crossings, layout pictures |
