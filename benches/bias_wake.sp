Bias wake-up and power-down current

* hold avdd up and release pd at 2 us
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Vpd pd_src 0 pwl 0 {vdd} 2u {vdd} 2.001u 0
Rpd pd_src pd 50
Vpdb pdb_src 0 pwl 0 0 2u 0 2.001u {vdd}
Rpdb pdb_src pdb 50

* bias with the integrator input diodes as loads
Xbias ib1 ib2 pd pdb avdd 0 bias
Vsense1 ib1 load1 0
Xload1 load1 load1 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
Vsense2 ib2 load2 0
Xload2 load2 load2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

.tran 2n 6u 0 2n

.control
save i(Vsense1) i(Vsense2) i(Vavdd) xbias.src_r xbias.vbp xbias.vbn
run

* average the supply current over the last microsecond of power-down
meas tran ipd avg i(Vavdd) from=1u to=2u
let ipd_bias_na = -ipd*1e9

* find the last time each current leaves its 1% band
let n = length(time) - 1
let ib1 = i(Vsense1)
let ib2 = i(Vsense2)
let vr = v(xbias.src_r)
let t1 = vecmax(time * (abs(ib1 - ib1[n]) gt 0.01*abs(ib1[n])))
let t2 = vecmax(time * (abs(ib2 - ib2[n]) gt 0.01*abs(ib2[n])))
let tc = vecmax(time * (abs(vr - vr[n]) gt 0.01*abs(vr[n])))
let tout = t1
if t2 > t1
  let tout = t2
end
let bias_wake_us = (tout - 2.0005e-6)*1e6
let core_wake_us = (tc - 2.0005e-6)*1e6
let ib1_ua = ib1[n]*1e6
let ib2_ua = ib2[n]*1e6
let iavdd_ua = -i(Vavdd)[n]*1e6
let vbp_v = v(xbias.vbp)[n]
let vbn_v = v(xbias.vbn)[n]
print bias_wake_us core_wake_us ipd_bias_na ib1_ua ib2_ua iavdd_ua vbp_v vbn_v
.endc
.end
