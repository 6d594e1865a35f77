comparator decision time at 1 mV

* feed the supply
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vhalf hv 0 {vdd/2}

* clock the comparator with p1, high for half a period less the gap
vclk ck 0 pulse(0 {vdd} 10n 1n 1n 115n 244.14n)
rclk ck clk 50

* alternate the input between +1 mV and -1 mV around 1.5 V
vinp sp 0 pwl(0 1.5005 200n 1.5005 210n 1.4995 450n 1.4995 460n 1.5005 700n 1.5005 710n 1.4995)
vinn sn 0 pwl(0 1.4995 200n 1.4995 210n 1.5005 450n 1.5005 460n 1.4995 700n 1.4995 710n 1.5005)
rinp sp inp 1k
rinn sn inn 1k

xdut inp inn clk q qb avdd 0 comparator
* load q and qb with a clkgen NAND input and the lvldn input
cq q 0 15f
cqb qb 0 15f

.tran 0.1n 1000n
.save v(clk) v(q) v(qb) v(hv) i(vavdd)

.control
run
let h = v(hv)[0]

* measure clock to q for each decision
let t1 = 1
let t2 = 1
let t3 = 1
let t4 = 1
meas tran t1 trig v(clk) val=$&h rise=2 targ v(q) val=$&h td=200n fall=1
meas tran t2 trig v(clk) val=$&h rise=3 targ v(q) val=$&h td=200n rise=1
meas tran t3 trig v(clk) val=$&h rise=4 targ v(q) val=$&h td=200n fall=2
meas tran t4 trig v(clk) val=$&h rise=3 targ v(qb) val=$&h td=200n fall=1
let cmp_delay_ns = t1
if t2 > cmp_delay_ns
  let cmp_delay_ns = t2
end
if t3 > cmp_delay_ns
  let cmp_delay_ns = t3
end
let cmp_delay_ns = cmp_delay_ns * 1e9
let cmp_qb_delay_ns = t4 * 1e9
print cmp_delay_ns cmp_qb_delay_ns

* measure the average current and the idle current late in the precharge
let iavg = 1
let iidle = 1
meas tran iavg avg i(vavdd) from=498.28n to=986.56n
meas tran iidle avg i(vavdd) from=700n to=740n
let cmp_iavg_ua = -iavg * 1e6
let cmp_idle_na = abs(iidle) * 1e9
print cmp_iavg_ua cmp_idle_na
.endc
.end
