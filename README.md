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
the whole modulator core (`sdm_core`) in SPICE, OTA1 with its CMFB and
integrator capacitors (`int1_core`) drawn in Magic, a bench for every
transistor row of the specification and for every cell target of the
noise budget, and the budget itself. The wake-up sequencer, the Python
model of errors and noise with its FFTs and the datasheet are not built
yet. They stand in `signoff/pending`.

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

Every figure is from the schematic (transistors with estimated wire
loads), none from an extracted layout or from the model, which is not
built yet. The runs are named below the table.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| DC error, +0.15 V, 256 cycles | at most 0.5 %FS | -0.078 %FS (147 ones) | tt, ss_cold, ff_hot | A |
| DC error with mismatch, four seeds | at most 0.5 %FS | -0.078 %FS each | tt | A |
| Wake-up from en (pd plus three cycles) | at most 2 us | 1.95 us (worst), 1.70 us at tt | ss_cold | A |
| Power-down current | at most 2 uA | 0.049 uA (worst) | ff_hot, 85 C | A |
| Active power | at most 3.3 mW | 1.66 mW | tt | A |
| Bias current after a supply ramp | at least 5 uA | 7.9 uA (worst), 10.0 uA at tt | ss_cold | A |
| OTA1 settling, 0.1% of 1 V | at most 100 ns | 55.1 ns (worst) | ss_cold | A |
| OTA1 phase margin, lower phase | at least 55 deg | 86.2 deg (worst) | ff_hot | A |
| OTA1 CM phase margin | at least 45 deg | 88.5 deg (worst) | ss_cold | A |
| OTA2 phase margin, lower phase | at least 55 deg | 69.5 deg (worst) | ff_hot | A |
| OTA2 CM phase margin | at least 45 deg | 76.8 deg (worst) | ss_cold | A |
| OTA1 input noise at 8 kHz | at most 40 nV/rtHz | 36.5 nV/rtHz (worst), 29.9 at tt | ff_hot | A |
| OTA1 gain at rest and at 0.8 V per side | 74 and 68 dB (budget) | 78.4 and 74.2 dB; 77.6 and 73.1 dB at 3.0 V | ff_hot | C |
| One period of 4 kHz at -3 dBFS | recorded | 512 ones as the ideal loop; sinc2 output within 0.14 %FS rms, 0.39 %FS peak; v1 from 0.71 to 2.27 V per side | tt | D |
| Peak SNDR, model agreement, sequencer rows | | not built | | |

- A: `.ci/run` on a clean clone of commit 3206af9 with an empty HOME,
  which runs `signoff run signoff/sdm.toml` with gear integration at
  reltol = 1e-4 and the whole-modulator decks on KLU. It ended
  `SIGNOFF OPEN` in 2727 s of wall time on 8 cores, set by the seven DC
  runs of about 45 CPU minutes each. The ss_cold DC figure is the first
  from any run.
- C: `ota1_gain` through `signoff sim --corner ff_hot`, once as is and once
  with `--at vdd=3.0`, at reltol = 1e-4.
- D: `make sine` on an earlier state of the benches, at reltol = 1e-3 with
  both supplies ramped together, 4500 CPU seconds.

The configuration runs at reltol = 1e-4, because at 1e-3 runs stop with
a collapsed time step when the MOS model returns NaN after a wild Newton
iterate. At 1e-4 the DC bench takes about 45 CPU minutes a run, against
the 10-minute allocation of the CPU plan, so CI takes well over the
30 minutes that it aims at. The design notes give the whole story, and the
pending list keeps the item open.

## Ports

`sdm_core` is the block that exists now. `sdm` adds the sequencer and the
ports `en`, `rst_n` and `valid`, and is not built yet.

| Port | Domain | Direction | Function |
|---|---|---|---|
| avdd, avss | 3.0 to 3.6 V | supply | analog core |
| dvdd, dvss | 1.2 V | supply | logic and shifters; dvss is joined to avss outside the macro |
| inp, inn | avdd | in | differential input, common mode 1.5 V, plus or minus 0.5 V each at full scale |
| refp, refn | avdd | in | 2.0 V and 1.0 V reference |
| clk | dvdd | in | 4.096 MHz, 50% duty cycle, running in power-down |
| pd | dvdd | in | power-down, high opens every branch (from the sequencer in `sdm`) |
| rst | dvdd | in | integrator and CMFB reset, held 10 cycles after pd falls (from the sequencer in `sdm`) |
| dout | dvdd | out | bitstream, launched on the falling edge of clk, sampled on the rising edge |
| en | dvdd | in | `sdm` only: 1 runs the channel. en must stay low until both avdd and dvdd are in range, so that the full reset sequence runs before valid rises |
| rst_n | dvdd | in | `sdm` only: asynchronous reset of the sequencer, low at power-on |
| valid | dvdd | out | `sdm` only: dout is valid |

## Tools

The project needs these tools on PATH, with the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`:

- `signoff`, the project's sign-off command. Only a run whose last line
  is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
  stands in `signoff/pending`.
- ngspice 45 and xschem.
- Python 3.11 with numpy and pytest (`requirements.txt`).

## Commands

Run the main job, the DC conversion of `sdm_core` at the typical corner:

    make dc

Run the tests (unit tests, `signoff run` on each configuration in
`signoff/`, then the list of open items):

    make test

Other targets: `make budget` prints the noise budget, `make netlist`
writes the leaf netlists from the schematics into `build/xschem`,
`make layout` draws int1_core into `build/layout` (Magic, a second),
`make layout_png` renders `doc/int1_core_layout.png` with KLayout's Python
module (`PYTHON_EXE`), `make crossings` runs the shortest bench of each
cell at the crossings of the ranges on the schematics, two simulations at
a time, and `make sine` runs one period of a 4 kHz sine at -3 dBFS
(1024 cycles, about four times the CPU of the dc run at the typical
corner; `CORNER=ff_hot make sine` at another corner).

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cell schematics |
| `layout/` | the Magic script that draws int1_core, and its renderer |
| `spice/sdm_core.spice` | the modulator core, joining the cells |
| `benches/` | ngspice decks and their post-processing |
| `model/` | noise budget, loop equations, bitstream figures |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | unit tests and planted faults |
| `doc/` | budget guide, design review, design notes, crossings, layout picture |
