Common-mode reference under sampling kicks

* supply, references through their pin impedance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Vrefp refp_src 0 2.0
Rrefp refp_src refp_l 20
Lrefp refp_l refp 5n
Vrefn refn_src 0 1.0
Rrefn refn_src refn_l 20
Lrefn refn_l refn 5n
Vpd pd_src 0 0
Rpd pd_src pd 50
Vpdb pdb_src 0 {vdd}
Rpdb pdb_src pdb 50

Xvcm refp refn vcm pd pdb avdd 0 vcmgen

* model the four Cs top plates as one 4 pF plate that meets the summing nodes 1.25 mV above 1.5 V
* in phase 2 and vcm in phase 1, so each cycle moves 5 fC; the switches stand for int_sw and start at 2 us
Ctop top 0 4p
Vsum sum 0 1.50125
Vphase1 phase1 0 pulse(0 1 2u 1n 1n 117n 244.14n)
Vphase2 phase2 0 pulse(0 1 2.122u 1n 1n 117n 244.14n)
Stop1 vcm top phase1 0 switch_model
Stop2 sum top phase2 0 switch_model
.model switch_model sw vt=0.5 vh=0 ron=500 roff=1e12

.tran 1n 12u 0 1n

.control
save v(vcm) v(top)
run

* compare vcm at the last phase-1 sampling instant with its level before the kicks
meas tran vcm_rest find v(vcm) at=1.99u
meas tran vcm_sample find v(vcm) at=11.883u
meas tran vcm_low min v(vcm) from=11.72u to=11.96u
meas tran vcm_high max v(vcm) from=11.72u to=11.96u
let vcm_sample_shift_mv = abs(vcm_sample - vcm_rest)*1e3
let vcm_ripple_mv = (vcm_high - vcm_low)*1e3
print vcm_sample_shift_mv vcm_ripple_mv
.endc
.end
