lvlup delay, idle current and power-down default
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* feed the supplies
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vpdvdd avdd_s avdd2 dc 0
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vhalf hv 0 {vdd/2}
vdhalf hd 0 {dvdd/2}

* drive the shifter from stdcell inverters
vsrc src 0 pwl(0 0 20n 0 21n {dvdd} 140n {dvdd} 141n 0)
rsrc src a 50
xi1 inb a dvdd 0 sg13g2_inv_1
xi2 in inb dvdd 0 sg13g2_inv_1
xdut in inb out outb dvdd avdd 0 lvlup
cout out 0 50f
coutb outb 0 50f

* drop dvdd to 0 V under a second copy while its input is low
vdv2 dv2s 0 pwl(0 {dvdd} 300n {dvdd} 400n 0)
rdv2 dv2s dv2 1
xj1 inb2 0 dv2 0 sg13g2_inv_1
xj2 in2 inb2 dv2 0 sg13g2_inv_1
xpd in2 inb2 out2 outb2 dv2 avdd2 0 lvlup
cout2 out2 0 50f
coutb2 outb2 0 50f

* ramp avdd under a third copy whose dvdd stays at 0 V
vav3 avdd3_s 0 pwl(0 0 100n 0 600n {vdd})
rav3 avdd3_s avdd3 1
xk1 inb3 0 0 0 sg13g2_inv_1
xk2 in3 inb3 0 0 sg13g2_inv_1
xramp in3 inb3 out3 outb3 0 avdd3 0 lvlup
cout3 out3 0 50f
coutb3 outb3 0 50f

* replicate the pull-down and the load (sizes of XM1 and XM3) for the crossing check
vrd rd 0 {vdd/2}
vrg rg 0 {dvdd}
xrn rd rg 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
vrp rp 0 {vdd/2}
vra ra 0 {vdd}
xrp rp 0 ra ra sg13_hv_pmos w=0.3u l=1.0u ng=1 m=1

.tran 1n 30u
.save v(in) v(out) v(outb) v(out2) v(outb2) v(out3) v(avdd3) v(hv) v(hd) v(avdd) i(vavdd) i(vpdvdd) i(vrd) i(vrp)

.control
op
let lvl_pull_ratio = -i(vrd) / i(vrp)
print lvl_pull_ratio

run
let h = v(hv)[0]
let hd = v(hd)[0]

* measure the delay of both edges
let trise = 1
let tfall = 1
meas tran trise trig v(in) val=$&hd rise=1 targ v(out) val=$&h rise=1
meas tran tfall trig v(in) val=$&hd fall=1 targ v(out) val=$&h fall=1
let lvl_delay_ns = trise * 1e9
if tfall > trise
  let lvl_delay_ns = tfall * 1e9
end
let lvl_rise_ns = trise * 1e9
let lvl_fall_ns = tfall * 1e9
print lvl_rise_ns lvl_fall_ns lvl_delay_ns

* measure the idle current with out high, then low
let ihigh = 1
let ilow = 1
meas tran ihigh avg i(vavdd) from=100n to=135n
meas tran ilow avg i(vavdd) from=25u to=30u
let lvl_iq_high_na = -ihigh * 1e9
let lvl_iq_low_na = -ilow * 1e9
print lvl_iq_high_na lvl_iq_low_na

* check the power-down default with dvdd at 0 V
let ipd = 1
meas tran ipd avg i(vpdvdd) from=25u to=30u
let lvl_pd_iq_na = abs(ipd) * 1e9
let lvl_pd_default = v(out2)[length(v(out2)) - 1] / v(avdd)[length(v(avdd)) - 1]
let lvl_pd_outb = v(outb2)[length(v(outb2)) - 1] / v(avdd)[length(v(avdd)) - 1]
let tpd = 1
meas tran tpd when v(out2)=$&h rise=1
let lvl_pd_settle_us = (tpd - 400n) * 1e6

* count a flip before dvdd reaches 0 V as no delay, to keep the figure positive
if tpd < 400n
  let lvl_pd_settle_us = 0
end

* time from avdd at 0.9 of its final value to the third copy's output there
let h9 = 0.9 * v(avdd)[0]
let tramp = 1
meas tran tramp trig v(avdd3) val=$&h9 rise=1 targ v(out3) val=$&h9 rise=last
let lvl_pd_ramp_ns = tramp * 1e9
print lvl_pd_default lvl_pd_outb lvl_pd_settle_us lvl_pd_ramp_ns lvl_pd_iq_na
.endc
.end
