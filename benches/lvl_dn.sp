lvldn delay and idle current

* feed the supplies
vavdd avdd_s 0 {vdd}
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vhalf hv 0 {vdd/2}
vdhalf hd 0 {dvdd/2}

* drive a comparator bit at avdd level
vin src 0 pulse(0 {vdd} 20n 1n 1n 100n 244.14n)
rin src in 50

xdut in out dvdd 0 lvldn
* load with the sg13g2_dfrbp_1 D pin and wire
cout out 0 5f

.tran 0.05n 500n
.save v(in) v(out) v(hv) v(hd) i(vdvdd)

.control
run
let h = v(hv)[0]
let hd = v(hd)[0]
* measure the delay of both edges
let trise = 1
let tfall = 1
meas tran trise trig v(in) val=$&h rise=1 targ v(out) val=$&hd rise=1
meas tran tfall trig v(in) val=$&h fall=1 targ v(out) val=$&hd fall=1
let lvldn_delay_ns = trise * 1e9
if tfall > trise
  let lvldn_delay_ns = tfall * 1e9
end
print lvldn_delay_ns

* measure the idle dvdd current with the input high, then low
let ihigh = 1
let ilow = 1
meas tran ihigh avg i(vdvdd) from=100n to=120n
meas tran ilow avg i(vdvdd) from=220n to=260n
let lvldn_iq_na = abs(ihigh) * 1e9
if abs(ilow) * 1e9 > lvldn_iq_na
  let lvldn_iq_na = abs(ilow) * 1e9
end
print lvldn_iq_na
.endc
.end
