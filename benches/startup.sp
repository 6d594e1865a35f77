Bias start-up on a supply ramp

* ramp avdd with the macro enabled
Vavdd avdd_src 0 pwl 0 0 10u {vdd}
Ravdd avdd_src avdd 1
Vpd pd_src 0 0
Rpd pd_src pd 50
Vpdb pdb_src 0 pwl 0 0 10u {vdd}
Rpdb pdb_src pdb 50

* bias with the integrator input diodes as loads
Xbias ib1 ib2 pd pdb avdd 0 bias
Vsense1 ib1 load1 0
Xload1 load1 load1 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
Vsense2 ib2 load2 0
Xload2 load2 load2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

.tran 10n 20u

.control
save i(Vsense1) i(Vsense2) i(Vavdd) xbias.start
run

* read the currents once the ramp has ended
meas tran ib1_end find i(Vsense1) at=20u
meas tran ib2_end find i(Vsense2) at=20u
meas tran iavdd_end find i(Vavdd) at=20u
meas tran start_end find v(xbias.start) at=20u
let ibias_ua = ib1_end*1e6
let ib2_ua = ib2_end*1e6
let iavdd_ua = -iavdd_end*1e6
let start_v = start_end
print ibias_ua ib2_ua iavdd_ua start_v
.endc
.end
