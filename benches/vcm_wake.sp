Common-mode reference wake-up

* supply, references through their pin impedance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Vrefp refp_src 0 2.0
Rrefp refp_src refp_l 20
Lrefp refp_l refp 5n
Vrefn refn_src 0 1.0
Rrefn refn_src refn_l 20
Lrefn refn_l refn 5n

* release pd at 2 us
Vpd pd_src 0 pwl 0 {vdd} 2u {vdd} 2.001u 0
Rpd pd_src pd 50
Vpdb pdb_src 0 pwl 0 0 2u 0 2.001u {vdd}
Rpdb pdb_src pdb 50

Xvcm refp refn vcm pd pdb avdd 0 vcmgen

.tran 2n 5u 0 2n

.control
save v(vcm) i(Vrefp) i(Vrefn)
run

* average the refp current over the last microsecond of power-down
meas tran irefp_pd avg i(Vrefp) from=1u to=2u
let irefp_pd_na = -irefp_pd*1e9

* find the last time vcm leaves 1% of its final value
let n = length(time) - 1
let vf = v(vcm)[n]
let tlast = vecmax(time * (abs(v(vcm) - vf) gt 0.01*vf))
let vcm_wake_us = (tlast - 2.0005e-6)*1e6
let vcm_v = vf
let irefp_ua = -i(Vrefp)[n]*1e6
let irefn_ua = i(Vrefn)[n]*1e6
print vcm_wake_us vcm_v irefp_pd_na irefp_ua irefn_ua
.endc
.end
