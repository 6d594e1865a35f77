comparator offset and hysteresis from a slow ramp

* feed the supply
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vhalf hv 0 {vdd/2}

vclk ck 0 pulse(0 {vdd} 10n 1n 1n 115n 244.14n)
rclk ck clk 50

* ramp from -25 mV to +25 mV in 80 cycles and back, 0.63 mV a decision
vinp sp 0 pwl(0 1.4875 0.5u 1.4875 20.03u 1.5125 21u 1.5125 40.53u 1.4875)
vinn sn 0 pwl(0 1.5125 0.5u 1.5125 20.03u 1.4875 21u 1.4875 40.53u 1.5125)
rinp sp inp 1k
rinn sn inn 1k

xdut inp inn clk q qb avdd 0 comparator
cq q 0 15f
cqb qb 0 15f

.tran 1n 41u
.save v(q) v(sp) v(sn) v(hv)

.control
run
let h = v(hv)[0]

* find the input at the first decision of each sign along the ramp
let tup = 0
let tdown = 0
meas tran tup when v(q)=$&h rise=1 td=0.6u
meas tran tdown when v(q)=$&h fall=1 td=20.1u
let pup = 0
let nup = 0
let pdown = 0
let ndown = 0
meas tran pup find v(sp) at=$&tup
meas tran nup find v(sn) at=$&tup
meas tran pdown find v(sp) at=$&tdown
meas tran ndown find v(sn) at=$&tdown
let vup = (pup - nup) * 1e3
let vdown = (pdown - ndown) * 1e3
let cmp_hyst_mv = vup - vdown
let cmp_offset_mv = (vup + vdown) / 2
print vup vdown cmp_hyst_mv cmp_offset_mv
.endc
.end
