Bias output current against output level

* hold avdd up and release pd at 0.1 us
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 1
Vpd pd_src 0 pwl 0 {vdd} 0.1u {vdd} 0.101u 0
Rpd pd_src pd 50
Vpdb pdb_src 0 pwl 0 0 0.1u 0 0.101u {vdd}
Rpdb pdb_src pdb 50

* load ib1 with its diode and force ib2 from 0.6 V to 1.2 V
Xbias ib1 ib2 pd pdb avdd 0 bias
Vsense1 ib1 load1 0
Xload1 load1 load1 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
Vforce ib2 0 pwl 0 0.6 1.5u 0.6 3.5u 1.2

.tran 5n 4u 0 5n

.control
save i(Vsense1) i(Vforce) v(ib1)
run

* compare the forced output at both ends of the sweep
meas tran i_low find i(Vforce) at=1.5u
meas tran i_high find i(Vforce) at=3.5u
meas tran vdiode find v(ib1) at=3.5u
let ib2_low_ua = i_low*1e6
let ib2_high_ua = i_high*1e6
let iout_shift_pct = abs(100*(i_high/i_low - 1))
let diode_v = vdiode
print ib2_low_ua ib2_high_ua iout_shift_pct diode_v
.endc
.end
