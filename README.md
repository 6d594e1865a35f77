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
the modulator core (`sdm_core`) and the top level (`sdm`) in SPICE, OTA1
with its CMFB and integrator capacitors (`int1_core`) and the integrator
switches (`int_sw`) drawn in Magic, the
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

Source "extracted" means that int1_core (OTA1 with its CMFB and
integrator capacitors) is simulated from its extracted layout (capacitance
only) and every other cell from its schematic with estimated wire loads.
The peak SNDR comes from the model, fed by block simulations of the same
corner, and its thermal part is an estimate from .noise. The runs are named
below the table.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| DC error of sdm from power-down, +0.15 V, 256 cycles | at most 0.5 %FS | -0.078 %FS (147 ones) | tt, ss_cold, ff_hot | extracted | S |
| DC error with mismatch, four samples | at most 0.5 %FS | -0.078 %FS in each | tt | extracted | S |
| rst and valid in the dc run | cycles 10 and 12 | 10 and 12 in every run | | extracted | S |
| Model against transistors, sinc2 of the dc run | at most 0.5 %FS | 0.031 %FS (0.024 at tt) | ss_cold, ff_hot | model, extracted | S |
| Wake-up of sdm from en, through the release of rst | at most 2 us (1 us stretch) | 0.73 us (0.48 at ff_hot) | tt, ss_cold | extracted | S |
| Wake-up of sdm after a 5 ns low pulse of en in conversion, from the rise of en that ends it | at most 2 us | 0.66 us (0.42 at tt and ff_hot), rst and valid at cycles 10 and 12 of the restarted clock | ss_cold | extracted | S |
| Wake-up of sdm_core at the crossings of the ranges | at most 2 us | 1.46 us from pd at every crossing (before the top level) | all six | extracted | M |
| Power-down current of sdm, clk running | at most 2 uA | 0.75 uA | ff_hot, 85 C | extracted, sequencer gate netlist | S |
| Power-down current of sdm_core with dvdd at 0 V | at most 2 uA | 0.0080 uA | ff, 85 C, bcs | extracted | M |
| Active power of sdm | at most 3.3 mW | 1.99 mW | tt | extracted | S |
| Peak SNDR in 8 kHz, -6 to -1 dBFS | at least 80 dB (86 dB stretch) | 93.1 dB at -2 dBFS | ff_hot | model | S |
| Peak SNDR at ff, 85 C and 3.0 V | recorded | 92.8 dB | ff_hot, 3.0 V | model | B |
| Bias current after a supply ramp | at least 5 uA | 15.7 uA | ss_cold | schematic | S |
| OTA1 settling, 0.1% of 1 V | at most 100 ns | 80.7 ns | ss_cold | extracted | S |
| OTA1 phase margin, lower phase | at least 55 deg | 84.2 deg | ff_hot | extracted | S |
| OTA1 CM phase margin | at least 45 deg | 75.5 deg | tt | extracted | S |
| OTA2 phase margin, lower phase | at least 55 deg | 79.3 deg | ff_hot | schematic | S |
| OTA2 CM phase margin | at least 45 deg | 60.9 deg | ss_cold | schematic | S |
| OTA1 input noise at 8 kHz (.noise estimate) | at most 40 nV/rtHz | 33.6 nV/rtHz | ff_hot | extracted | S |
| OTA1 gain at rest (budget) | at least 74 dB | 80.0 dB | ff_hot | extracted | S |
| OTA1 gain at 0.8 V per side (budget) | at least 68 dB | 75.7 dB | ff_hot | extracted | S |
| OTA1 offset, 3 sigma, 16 samples (budget) | at most 2.5 mV | 1.15 mV | tt | extracted | L |
| Comparator offset, 3 sigma, 16 samples (budget) | at most 65 mV | 11.1 mV | tt | schematic | L |
| Comparator decision at 1 mV (budget) | at most 9.8 ns | 1.27 ns | ss_cold | schematic | S |
| Comparator hysteresis | at most 10 mV | 0.65 mV (the step of the ramp) | every corner | schematic | S |
| Non-overlap gaps, lines loaded as in sdm_core | 3 to 10 ns | 5.00 and 5.03 ns; 3.70 ns at ff and -20 C | tt | schematic | S, H |
| Up-shifter and down-shifter delay | at most 9.8 ns | 1.57 and 1.29 ns | ss_cold | schematic | S |
| pd shifter with dvdd at 0 V | at least 0.9 of avdd | 1.0 | every corner | schematic | L |
| vcm shift under the sampling kicks | at most 1.5 mV | 0.018 mV | ss_cold | schematic | L |
| Bias current change with output level | at most 1% | 0.25% | ss_cold | schematic | S |
| int1_core DRC, LVS, area | clean | clean, 78,420 um2 | | layout | L |
| One period of 4 kHz at -3 dBFS | recorded | 512 ones as the ideal loop, sinc2 difference 0.165 %FS rms (earlier circuit) | tt | schematic | D |
| Sequencer testbench, failed checks | 0 | 0 on the RTL and the gate netlist | | logic | S |
| Sequencer outputs unknown after reset | 0 | 0 | | logic | S |
| Sequencer setup slack, 5% derate | at least 0 ns | 241.5 ns | slow Liberty, 1.08 V, 125 C | routed, RCX | S |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.106 ns | fast Liberty, 1.32 V, -40 C | routed, RCX | S |
| Sequencer route violations | 0 | 0 | | routed | S |

- S: `.ci/run` on a clean clone of commit eec3ffb with an empty HOME:
  rc 0, signoff/int1_core.toml SIGNOFF OPEN (drc, lvs, pex and the layout
  fault pass; OTA1 settling counted as schematic), signoff/sdm.toml
  SIGNOFF PASS, 34 of 34 rows, with its three planted faults caught. It
  took 4824 s of wall time on 8 cores and 608 CPU minutes, and each dc
  run 4218 to 4473 CPU seconds of ngspice analysis. Every figure of run Q
  came out the same, to the printed digits. The later commits change
  documents, the pending list and the datasheet script, not the circuit
  or a bench.
- R: the same on commit fae492c, before the en_pulse bench: rc 0, 5259 s
  with other simulations on the machine, the same figures.
- Q: `.ci/run` on a clean clone of commit e20cbf4, before the decks kept
  the default trtol, with an empty HOME:
  rc 0, signoff/int1_core.toml SIGNOFF OPEN (drc, lvs, pex and the layout
  fault pass; OTA1 settling counted as schematic), signoff/sdm.toml
  SIGNOFF PASS with its three planted faults caught. It took 7615 s of
  wall time on 8 cores, and each dc run 6727 to 7338 CPU seconds of
  ngspice analysis. The later commits change documents, the pending list
  and the budget's quantization term (Noise budget), not the circuit.
- P: the same on commit 0f9c1be, which failed because the dc run of
  mismatch sample 3 stopped in the model's reading of the OTA2 sweep (see
  the design notes); every other figure matched run Q.
- L: `.ci/run` on a clean clone of commit 5fff7dc with an empty HOME, which
  runs `signoff run` on signoff/int1_core.toml (SIGNOFF OPEN, drc, lvs,
  pex and the planted layout fault passed; OTA1 settling 80.7 ns worst on
  the extracted cell, counted as schematic because int_sw is not drawn)
  and signoff/sdm.toml (SIGNOFF OPEN, every open row listed). It took
  4138 s of wall time on 8 cores, shared with other simulations, and
  447 CPU minutes, of which the seven dc runs took 3909 to 4077 CPU
  seconds each. The rows marked L come from cells that the later commits
  leave unchanged.
- M: `make crossings` on the same circuit, outside CI (Crossings of the
  ranges).
- D: `make sine` on commit 785c1a9, before the wake-up and offset fixes,
  at reltol = 1e-4, 9548 CPU seconds. Not run on the final circuit.
- H: `signoff sim signoff/sdm.toml clk_gap --at temp=-20,85` at ff_hot, on
  the schematic, outside CI.
- B: `signoff sim signoff/sdm.toml budget --corner tt,ss_cold,ff_hot
  --samples 0`, and `--corner ff_hot --at vdd=3.0`, outside CI (94.0,
  94.6 and 93.1 dB). The figures and terms are in Model of errors and
  noise.

The configuration runs at reltol = 1e-4 with gear integration, because at
1e-3 runs stop with a collapsed time step when the MOS model returns NaN
after a wild Newton iterate. With the co-simulated sequencer and the
decks' own trtol the dc bench takes 70 to 75 CPU minutes a run with seven
side by side on 8 cores (run S), against the 10-minute allocation of the
CPU plan, and CI about 80 minutes on 8 cores. The design notes give the
four rounds of attempts, and the pending list keeps the item open. The
crossings of the ranges have their own document, Crossings of the ranges.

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
decks sets `xtrtol=7`, because ngspice otherwise cuts the truncation-error
tolerance of the whole circuit to 1 once a deck holds an XSPICE instance,
which doubles the time points of the analog core. The pd deck includes the gate netlist
`build/seq/seq.spice`, so that the synchronizer flops and the clock gate,
which see clk in power-down, draw their real current. The gate netlist
cannot run the whole modulator, because ngspice stops on a collapsed time
step at the first falling clk edges after the clock gate opens (the design
notes give the runs).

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
`make layout` draws int1_core and int_sw into `build/layout` (Magic, a
second each), `make layout_png` renders `doc/int1_core_layout.png` and
`doc/int_sw_layout.png` with KLayout's Python
module (`PYTHON_EXE`), `make datasheet` writes the datasheet's table and
curves from the last sign-off run in `build/signoff` and the model
(`RUN="..."` names the run under the table), `make crossings` runs the
shortest bench of each cell at the crossings of the ranges on the
schematics, two simulations at a time, and `make sine` runs one period of
a 4 kHz sine at -3 dBFS (1024 cycles, about four times the CPU of the dc
run at the typical corner; `CORNER=ff_hot make sine` at another corner).
Both `make dc` and `make sine` print their progress as they run.

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cell schematics |
| `rtl/` | the sequencer in SystemVerilog, its synthesis script and SPICE writer |
| `layout/` | the Magic scripts that draw int1_core and int_sw, and their renderer |
| `spice/` | the top level `sdm`, the modulator core `sdm_core` and the co-simulation view of the sequencer |
| `benches/` | ngspice decks and their post-processing, the block and model benches, the sequencer testbench and flow |
| `model/` | noise budget, loop equations, model of errors and noise, coherent FFT, bitstream figures |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | unit tests and planted faults |
| `doc/` | budget guide, model guide, design review, design notes, crossings, layout picture |
