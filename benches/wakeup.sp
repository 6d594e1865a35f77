sdm_core wake-up from power-down, rst held high
.include spice/sdm_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=244.140625n start=10n

* dvdd up first, then avdd, 1 Ohm each; ramping both together lets the
* clk shifter fight its power-down default with dvdd near the NMOS threshold
vavdd avdd_s 0 pwl(0 0 100n 0 600n {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 100n {dvdd})
rdvdd dvdd_s dvdd 1

* reference, 20 Ohm and 5 nH a pin
vrefp refp_s 0 pwl(0 0 100n 0 600n 2.0)
rrefp refp_s refp_l 20
lrefp refp_l refp 5n
vrefn refn_s 0 pwl(0 0 100n 0 600n 1.0)
rrefn refn_s refn_l 20
lrefn refn_l refn 5n

* input at mid scale through 1 kOhm a side
vinp inp_s 0 pwl(0 0 100n 0 600n 1.5)
rinp inp_s inp 1k
vinn inn_s 0 pwl(0 0 100n 0 600n 1.5)
rinn inn_s inn 1k

* clock from the end of the supply ramp, pd falls after its second edge, rst stays high
vclk clk_s 0 pulse(0 {dvdd} {start+3*period} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50
vpd pd_s 0 pwl(0 0 100n {dvdd} {start+4*period+2n} {dvdd} {start+4*period+3n} 0)
rpd pd_s pd 50
vrst rst_s 0 pwl(0 0 100n {dvdd})
rrst rst_s rst 50

xdut inp inn refp refn clk pd rst dout avdd 0 dvdd 0 sdm_core
cdout dout 0 50f

* KLU: Sparse 1.3 takes ten times longer to factor at -20 C
.options klu

.tran 5n {start+17*period}

.control
save xdut.ib1 xdut.ib2 xdut.vcm xdut.v1p xdut.v1n xdut.v2p xdut.v2n
run

* sample each level at the end of phase 2, one sample a cycle, so that
* the switching ripple of a running clock does not count as unsettled
let release = 10n + 4 * 244.140625n + 2n
let cycles = 13
let when = vector(cycles)
let s_ib1 = vector(cycles)
let s_ib2 = vector(cycles)
let s_cm1 = vector(cycles)
let s_cm2 = vector(cycles)
let s_vcm = vector(cycles)
let k = 0
while k < cycles
  let ts = 10n + (5 + k) * 244.140625n - 3n
  let when[k] = ts
  meas tran a find v(xdut.ib1) at=$&ts
  let s_ib1[k] = a
  meas tran a find v(xdut.ib2) at=$&ts
  let s_ib2[k] = a
  meas tran a find v(xdut.v1p) at=$&ts
  meas tran b find v(xdut.v1n) at=$&ts
  let s_cm1[k] = (a + b) / 2
  meas tran a find v(xdut.v2p) at=$&ts
  meas tran b find v(xdut.v2n) at=$&ts
  let s_cm2[k] = (a + b) / 2
  meas tran a find v(xdut.vcm) at=$&ts
  let s_vcm[k] = a
  let k = k + 1
end

* bands: 0.33 mV on a bias diode is 1% of its current up to 30 /V of gm/Id,
* 15 mV on a common mode is 1% of 1.5 V
let last = cycles - 1
let bad = 0 * when
let bad = bad + (abs(s_ib1 - s_ib1[last]) gt 0.33m)
let bad = bad + (abs(s_ib2 - s_ib2[last]) gt 0.33m)
let bad = bad + (abs(s_cm1 - s_cm1[last]) gt 15m)
let bad = bad + (abs(s_cm2 - s_cm2[last]) gt 15m)
let bad = bad + (abs(s_vcm - s_vcm[last]) gt 15m)
let settled = when[0]
let k = 0
while k < last
  if bad[k] gt 0
    let settled = when[k + 1]
  end
  let k = k + 1
end
print s_ib1[last] s_ib2[last] s_cm1[last] s_cm2[last] s_vcm[last]

* add the worst en-to-pd delay of the sequencer: en just after an edge,
* two synchronizer flops and the first gated edge, three cycles in all
let wake_from_pd_us = (settled - release) * 1e6
let wake_us = (settled - release + 3 * 244.140625n) * 1e6
print wake_from_pd_us
print wake_us
.endc
.end
