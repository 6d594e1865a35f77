sdm wake-up from en through the release of rst
.include spice/sdm.spice
.include spice/sdm_core.spice
.include spice/seq_cosim.spice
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

* rst_n high before the clock starts, en 2 ns after a clk edge
vclk clk_s 0 pulse(0 {dvdd} {start+3*period} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 100n 0 {start+2*period} 0 {start+2*period+1n} {dvdd})
rrstn rstn_s rst_n 50
ven en_s 0 pwl(0 0 {start+4*period+2n} 0 {start+4*period+3n} {dvdd})
ren en_s en 50

xdut inp inn refp refn clk en rst_n dout valid avdd 0 dvdd 0 sdm
cdout dout 0 50f
cvalid valid 0 50f

* replicas of the ib diode at 10 and 10.1 uA, outside the macro, give the
* voltage band of 1% of the bias current at this corner
vmeas meas 0 {vdd}
idio_lo meas dio_lo 10u
xdio_lo dio_lo dio_lo 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
idio_hi meas dio_hi 10.1u
xdio_hi dio_hi dio_hi 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1

* KLU: Sparse 1.3 takes ten times longer to factor at -20 C
.options klu

.tran 5n {start+28*period}

.control
* ngspice cuts trtol to 1 once the deck holds XSPICE 'A' devices, which
* doubles the time points of the analog core; the bridges and d_cosim keep
* no analog state, so the core keeps the default trtol of 7
set xtrtol=7
save dio_lo dio_hi dvdd en valid xdut.gclk xdut.rst xdut.xcore.ib1 xdut.xcore.ib2 xdut.xcore.vcm
+ xdut.xcore.v1p xdut.xcore.v1n xdut.xcore.v2p xdut.xcore.v2n xdut.xcore.cmc1 xdut.xcore.cmc2
run
rusage all

* sample each node at the end of phase 2, once a cycle, so that the
* switching ripple of a running clock does not count as unsettled
let period = 244.140625n
let release = 10n + 4 * period + 2n

* sequencer edges: cycle 0 is the first edge of the gated clock
let half = v(dvdd)
let half = half[length(half) - 1] / 2
meas tran gclk_first when v(xdut.gclk)=$&half rise=1
meas tran rst_fall when v(xdut.rst)=$&half fall=1
meas tran valid_rise when v(valid)=$&half rise=1
let rst_cycle = (rst_fall - gclk_first) / period
let valid_cycle = (valid_rise - gclk_first) / period
let en_to_gclk_ns = (gclk_first - release) * 1e9
print en_to_gclk_ns rst_cycle valid_cycle

let cycles = 23
let when = vector(cycles)
let s_ib1 = vector(cycles)
let s_ib2 = vector(cycles)
let s_vcm = vector(cycles)
let s_cm1 = vector(cycles)
let s_cm2 = vector(cycles)
let s_cmc1 = vector(cycles)
let s_cmc2 = vector(cycles)
let k = 0
while k < cycles
  let ts = 10n + (5 + k) * period - 3n
  let when[k] = ts
  meas tran a find v(xdut.xcore.ib1) at=$&ts
  let s_ib1[k] = a
  meas tran a find v(xdut.xcore.ib2) at=$&ts
  let s_ib2[k] = a
  meas tran a find v(xdut.xcore.vcm) at=$&ts
  let s_vcm[k] = a
  meas tran a find v(xdut.xcore.v1p) at=$&ts
  meas tran b find v(xdut.xcore.v1n) at=$&ts
  let s_cm1[k] = (a + b) / 2
  meas tran a find v(xdut.xcore.v2p) at=$&ts
  meas tran b find v(xdut.xcore.v2n) at=$&ts
  let s_cm2[k] = (a + b) / 2
  meas tran a find v(xdut.xcore.cmc1) at=$&ts
  let s_cmc1[k] = a
  meas tran a find v(xdut.xcore.cmc2) at=$&ts
  let s_cmc2[k] = a
  let k = k + 1
end

* the mid-scale input gives the loop a two-cycle idle pattern, so each
* sample is judged against the running sample of the same parity
let last = cycles - 1
let r_ib1 = vector(cycles)
let r_ib2 = vector(cycles)
let r_vcm = vector(cycles)
let r_cm1 = vector(cycles)
let r_cm2 = vector(cycles)
let r_cmc1 = vector(cycles)
let r_cmc2 = vector(cycles)
let k = 0
while k < cycles
  let j = last - 1
  if (last - k) % 2 eq 0
    let j = last
  end
  let r_ib1[k] = s_ib1[j]
  let r_ib2[k] = s_ib2[j]
  let r_vcm[k] = s_vcm[j]
  let r_cm1[k] = s_cm1[j]
  let r_cm2[k] = s_cm2[j]
  let r_cmc1[k] = s_cmc1[j]
  let r_cmc2[k] = s_cmc2[j]
  let k = k + 1
end
let d_ib1 = abs(s_ib1 - r_ib1)
let d_ib2 = abs(s_ib2 - r_ib2)
let d_vcm = abs(s_vcm - r_vcm)
let d_cm1 = abs(s_cm1 - r_cm1)
let d_cm2 = abs(s_cm2 - r_cm2)
let d_cmc1 = abs(s_cmc1 - r_cmc1)
let d_cmc2 = abs(s_cmc2 - r_cmc2)

* 1% of the bias current on the ib diodes, from the replica pair at this
* corner; 15 mV (1% of 1.5 V) on every other node
let band_ib = v(dio_hi) - v(dio_lo)
let band_ib = band_ib[length(band_ib) - 1]
let band_ib_mv = band_ib * 1e3
print band_ib_mv
let bad = (d_ib1 gt band_ib) + (d_ib2 gt band_ib) + (d_vcm gt 15m)
let bad = bad + (d_cm1 gt 15m) + (d_cm2 gt 15m) + (d_cmc1 gt 15m) + (d_cmc2 gt 15m)

* settle before the release, last excursion after it
let settled_before = when[0]
let excursion_after = 0
let k = 0
while k < last
  if bad[k] gt 0
    if when[k] lt rst_fall
      let settled_before = when[k + 1]
    else
      let excursion_after = when[k + 1]
    end
  end
  let k = k + 1
end
let settled = settled_before
if excursion_after gt settled
  let settled = excursion_after
end

* worst deviation after the release, mV
let first_after = 0
let k = 0
while k < cycles
  if when[k] lt rst_fall
    let first_after = k + 1
  end
  let k = k + 1
end
let after_vcm_mv = vecmax(d_vcm[first_after,last]) * 1e3
let after_cm1_mv = vecmax(d_cm1[first_after,last]) * 1e3
let after_cm2_mv = vecmax(d_cm2[first_after,last]) * 1e3
let after_cmc1_mv = vecmax(d_cmc1[first_after,last]) * 1e3
let after_cmc2_mv = vecmax(d_cmc2[first_after,last]) * 1e3
let cm1_err_mv = (s_cm1[last] - s_vcm[last]) * 1e3
let cm2_err_mv = (s_cm2[last] - s_vcm[last]) * 1e3
print s_ib1[last] s_ib2[last] s_vcm[last] s_cm1[last] s_cm2[last] s_cmc1[last] s_cmc2[last]
let dev_ib1_mv = d_ib1 * 1e3
let dev_ib2_mv = d_ib2 * 1e3
let dev_vcm_mv = d_vcm * 1e3
let dev_cm1_mv = d_cm1 * 1e3
let dev_cm2_mv = d_cm2 * 1e3
let dev_cmc1_mv = d_cmc1 * 1e3
let dev_cmc2_mv = d_cmc2 * 1e3
print dev_ib1_mv dev_ib2_mv dev_vcm_mv dev_cm1_mv
print dev_cm2_mv dev_cmc1_mv dev_cmc2_mv
print after_vcm_mv after_cm1_mv after_cm2_mv after_cmc1_mv after_cmc2_mv
* common mode against vcm at the end of phase 1 too, where the CMFB samples it
let ts1 = when[last] - period / 2
meas tran a find v(xdut.xcore.v1p) at=$&ts1
meas tran b find v(xdut.xcore.v1n) at=$&ts1
let cm1_p1_err_mv = ((a + b) / 2 - s_vcm[last]) * 1e3
meas tran a find v(xdut.xcore.v2p) at=$&ts1
meas tran b find v(xdut.xcore.v2n) at=$&ts1
let cm2_p1_err_mv = ((a + b) / 2 - s_vcm[last]) * 1e3
print cm1_err_mv cm2_err_mv cm1_p1_err_mv cm2_p1_err_mv

* wake-up from the rise of en, synchronizer included
let settle_before_us = (settled_before - release) * 1e6
let wake_us = (settled - release) * 1e6
let wake_margin_pct = (2 - wake_us) / 2 * 100
print settle_before_us
print wake_us wake_margin_pct

* waveforms on a 5 ns grid for the datasheet
linearize v(en) v(valid) v(xdut.rst) v(xdut.xcore.ib1) v(xdut.xcore.vcm) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.cmc1)
wrdata wake.txt v(en) v(valid) v(xdut.rst) v(xdut.xcore.ib1) v(xdut.xcore.vcm) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.cmc1)
.endc
.end
