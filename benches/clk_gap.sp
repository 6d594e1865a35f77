clkgen non-overlap gap, phase order and DAC select

* feed the supply from zero, whose operating point is trivial; with avdd
* up from the start the solver meets both delay loops of clkgen at once
vavdd avdd_s 0 pwl(0 0 100n {vdd})
ravdd avdd_s avdd 1
vhalf hv 0 {vdd/2}

* drive the clock, and a bit that alternates early in phase 1 as the comparator's would
vclk ck 0 pulse(0 {vdd} 10n 1n 1n 121.07n 244.14n)
rclk ck clk 50
vy ys 0 pulse(0 {vdd} 15n 1n 1n 243.14n 488.28n)
ry ys y 50
vyb ybs 0 pulse({vdd} 0 15n 1n 1n 243.14n 488.28n)
ryb ybs yb 50

xdut clk y yb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb avdd 0 clkgen

* switch channels at the levels they pass in sdm_core
vcm cm_s 0 pwl(0 0 100n 1.5)
rcm cm_s cm 20
vrefp rp_s 0 pwl(0 0 100n 2.0)
rrefp rp_s rp 20
vrefn rn_s 0 pwl(0 0 100n 1.0)
rrefn rn_s rn 20

* load each line with the gates that sdm_core hangs on it
* p1: S2 of both int_sw, the p1 CMFB switches of both cores, the comparator tail and precharge
xg_p1_s2 cm p1 cm 0 sg13_hv_nmos w=4u l=0.45u m=4
xg_p1_cm cm p1 cm 0 sg13_hv_nmos w=1u l=0.45u m=8
xg_p1_tail 0 p1 0 0 sg13_hv_nmos w=4u l=0.45u
xg_p1_pre avdd p1 avdd avdd sg13_hv_pmos w=1u l=0.45u m=4
xg_p1b_s2 cm p1b cm avdd sg13_hv_pmos w=8u l=0.45u m=4
xg_p1b_cm cm p1b cm avdd sg13_hv_pmos w=2u l=0.45u m=8

* p2: S3 of both int_sw and the p2 CMFB switches of both cores
xg_p2_s3 cm p2 cm 0 sg13_hv_nmos w=4u l=0.45u m=4
xg_p2_cm cm p2 cm 0 sg13_hv_nmos w=1u l=0.45u m=8
xg_p2b_s3 cm p2b cm avdd sg13_hv_pmos w=8u l=0.45u m=4
xg_p2b_cm cm p2b cm avdd sg13_hv_pmos w=2u l=0.45u m=8

* delayed phase 1: S1 of both int_sw, at the input common mode
xg_p1d cm p1d cm 0 sg13_hv_nmos w=4u l=0.45u m=4
xg_p1db cm p1db cm avdd sg13_hv_pmos w=8u l=0.45u m=4

* DAC lines: S4 and S5 of both int_sw, half on each reference
xg_dp_p rp dp rp 0 sg13_hv_nmos w=4u l=0.45u m=2
xg_dp_n rn dp rn 0 sg13_hv_nmos w=4u l=0.45u m=2
xg_dpb_p rp dpb rp avdd sg13_hv_pmos w=8u l=0.45u m=2
xg_dpb_n rn dpb rn avdd sg13_hv_pmos w=8u l=0.45u m=2
xg_dn_p rp dn rp 0 sg13_hv_nmos w=4u l=0.45u m=2
xg_dn_n rn dn rn 0 sg13_hv_nmos w=4u l=0.45u m=2
xg_dnb_p rp dnb rp avdd sg13_hv_pmos w=8u l=0.45u m=2
xg_dnb_n rn dnb rn avdd sg13_hv_pmos w=8u l=0.45u m=2

* wire estimates, the same as in sdm_core; int_sw has no gate on p2d and p2db
cw_p1 p1 0 81f
cw_p1b p1b 0 72f
cw_p2 p2 0 72f
cw_p2b p2b 0 72f
cw_p1d p1d 0 63f
cw_p1db p1db 0 63f
cw_dp dp 0 63f
cw_dpb dpb 0 63f
cw_dn dn 0 63f
cw_dnb dnb 0 63f
cw_p2d p2d 0 5.4f
cw_p2db p2db 0 5.4f

.tran 0.1n 1020n
* every node is kept, so that the edges inside clkgen can be timed

.control
run
let h = v(hv)[0]

* take the edges of the third and fourth cycles, clk rising at 498.3 ns and 742.4 ns
let x = 0
let off1 = 0
let on2 = 1
let off2 = 0
let on1 = 1

* end phase 1 at the latest of its four lines
meas tran x when v(p1)=$&h fall=1 td=500n
let e_p1 = x
if x > off1
  let off1 = x
end
meas tran x when v(p1b)=$&h rise=1 td=500n
if x > off1
  let off1 = x
end
meas tran x when v(p1d)=$&h fall=1 td=500n
let e_p1d = x
if x > off1
  let off1 = x
end
meas tran x when v(p1db)=$&h rise=1 td=500n
if x > off1
  let off1 = x
end

* start phase 2 at its earliest line
meas tran x when v(p2)=$&h rise=1 td=500n
let on2 = x
let r_p2 = x
meas tran x when v(p2b)=$&h fall=1 td=500n
if x < on2
  let on2 = x
end
meas tran x when v(p2d)=$&h rise=1 td=500n
let r_p2d = x
if x < on2
  let on2 = x
end
meas tran x when v(p2db)=$&h fall=1 td=500n
if x < on2
  let on2 = x
end

* end phase 2 at the latest of p2d, p2db and the DAC lines (dp in cycle 3, dn in cycle 4 moved back a period)
meas tran x when v(p2)=$&h fall=1 td=740n
let f_p2 = x
meas tran x when v(p2d)=$&h fall=1 td=740n
let f_p2d = x
let off2 = x
meas tran x when v(p2db)=$&h rise=1 td=740n
if x > off2
  let off2 = x
end
meas tran x when v(dp)=$&h fall=1 td=740n
if x > off2
  let off2 = x
end
meas tran x when v(dpb)=$&h rise=1 td=740n
if x > off2
  let off2 = x
end
meas tran x when v(dn)=$&h fall=1 td=980n
let tdn = x - 244.14n
if tdn > off2
  let off2 = tdn
end
meas tran x when v(dnb)=$&h rise=1 td=980n
let tdn = x - 244.14n
if tdn > off2
  let off2 = tdn
end

* start phase 1 again
meas tran x when v(p1)=$&h rise=1 td=740n
let on1 = x
let r_p1 = x
meas tran x when v(p1b)=$&h fall=1 td=740n
if x < on1
  let on1 = x
end
meas tran x when v(p1d)=$&h rise=1 td=740n
let r_p1d = x

let gap12_ns = (on2 - off1) * 1e9
let gap21_ns = (on1 - off2) * 1e9
let skew1_fall_ns = (e_p1d - e_p1) * 1e9
let skew1_rise_ns = (r_p1d - r_p1) * 1e9
let skew2_rise_ns = (r_p2d - r_p2) * 1e9
let skew2_fall_ns = (f_p2d - f_p2) * 1e9
print gap12_ns gap21_ns skew1_rise_ns skew1_fall_ns skew2_rise_ns skew2_fall_ns

* flag dp and dn together, or either of them outside phase 2
let both = (v(dp) gt h) and (v(dn) gt h)
let anyd = (v(dp) gt h) or (v(dn) gt h) or (v(dpb) lt h) or (v(dnb) lt h)
let ph1 = (v(p1) gt h) or (v(p1d) gt h) or (v(p1b) lt h) or (v(p1db) lt h)
let bad = both or (anyd and ph1)
let dac_overlap = vecmax(bad)
print dac_overlap

* check that both DAC lines fired
let ndp = 0
let ndn = 0
meas tran ndp max v(dp) from=500n to=1000n
meas tran ndn max v(dn) from=500n to=1000n
let dac_fired = (ndp gt h) and (ndn gt h)
print dac_fired

let iavg = 1
meas tran iavg avg i(vavdd) from=498.28n to=986.56n
let clk_iavg_ua = -iavg * 1e6
print clk_iavg_ua
* time the slowest 10-90% edge of the logic nodes inside clkgen (stack
* midpoints excluded) against the slowest edge of the phase lines, over
* the clk fall at 620 ns and the clk rise at 742 ns
let lo = 0.2*h
let hi = 1.8*h
let internal_edge_ns = 0
let output_edge_ns = 0
let edges_missing = 0
let tr = 0
let tf = 0
foreach node xdut.ckb xdut.ck xdut.a1 xdut.a1n xdut.a1p xdut.d1 xdut.d1n xdut.d1p xdut.f1 xdut.f1d xdut.a2 xdut.a2n
+ xdut.a2p xdut.d2 xdut.d2n xdut.d2p xdut.f2 xdut.f2d xdut.dpn xdut.dpq xdut.dnn xdut.dnq xdut.r1_1 xdut.r1_2
+ xdut.r1_3 xdut.r1_4 xdut.r1_5 xdut.r1_6 xdut.r1_7 xdut.r2_1 xdut.r2_2 xdut.r2_3 xdut.r2_4 xdut.r2_5 xdut.r2_6 xdut.r2_7
+ xdut.g1_1 xdut.g1_2 xdut.g1_3 xdut.g1_4 xdut.g1_5 xdut.g1_6 xdut.g1_7 xdut.g1_8 xdut.g1_9 xdut.g1_10 xdut.g1_11 xdut.g1_12
+ xdut.g1_13 xdut.g1_14 xdut.g1_15 xdut.g1_16 xdut.g1_17 xdut.g1_18 xdut.g1_19 xdut.g1_20 xdut.g1_21 xdut.g1_22 xdut.g1_23 xdut.g1_24
+ xdut.g1_25 xdut.g1_26 xdut.g1_27 xdut.g1_28 xdut.g1_29 xdut.g2_1 xdut.g2_2 xdut.g2_3 xdut.g2_4 xdut.g2_5 xdut.g2_6 xdut.g2_7
+ xdut.g2_8 xdut.g2_9 xdut.g2_10 xdut.g2_11 xdut.g2_12 xdut.g2_13 xdut.g2_14 xdut.g2_15 xdut.g2_16 xdut.g2_17 xdut.g2_18 xdut.g2_19
+ xdut.g2_20 xdut.g2_21 xdut.g2_22 xdut.g2_23 xdut.g2_24 xdut.g2_25 xdut.g2_26 xdut.g2_27 xdut.g2_28 xdut.g2_29
  let tr = -1
  let tf = -1
  meas tran tr trig v($node) val=$&lo rise=1 td=520n targ v($node) val=$&hi rise=1 td=520n
  meas tran tf trig v($node) val=$&hi fall=1 td=520n targ v($node) val=$&lo fall=1 td=520n
  if (tr < 0) or (tf < 0)
    let edges_missing = edges_missing + 1
  end
  if tr * 1e9 > internal_edge_ns
    let internal_edge_ns = tr * 1e9
  end
  if tf * 1e9 > internal_edge_ns
    let internal_edge_ns = tf * 1e9
  end
end
foreach node p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb
  let tr = -1
  let tf = -1
  meas tran tr trig v($node) val=$&lo rise=1 td=520n targ v($node) val=$&hi rise=1 td=520n
  meas tran tf trig v($node) val=$&hi fall=1 td=520n targ v($node) val=$&lo fall=1 td=520n
  if (tr < 0) or (tf < 0)
    let edges_missing = edges_missing + 1
  end
  if tr * 1e9 > output_edge_ns
    let output_edge_ns = tr * 1e9
  end
  if tf * 1e9 > output_edge_ns
    let output_edge_ns = tf * 1e9
  end
end
let edge_ratio = internal_edge_ns / output_edge_ns
print internal_edge_ns output_edge_ns edge_ratio edges_missing
.endc
.end
