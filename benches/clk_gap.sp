clkgen non-overlap gap, phase order and DAC select

* feed the supply
vavdd avdd_s 0 {vdd}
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

* load each line with four int_sw gates (28 fF NMOS or 56 fF PMOS each) and 50 fF of wire, p1 also with the comparator clock
cp1 p1 0 180f
cp1b p1b 0 280f
cp1d p1d 0 160f
cp1db p1db 0 280f
cp2 p2 0 160f
cp2b p2b 0 280f
cp2d p2d 0 160f
cp2db p2db 0 280f
cdp dp 0 160f
cdpb dpb 0 280f
cdn dn 0 160f
cdnb dnb 0 280f

.tran 0.1n 1020n
.save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(dp) v(dpb) v(dn) v(dnb) v(hv) i(vavdd)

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
.endc
.end
