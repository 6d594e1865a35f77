sdm_core DC conversion, +0.15 V differential
.include spice/sdm_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=244.140625n start=10n

* dvdd up first, then avdd, 1 Ohm each; ramping both together lets the
* clk shifter fight its power-down default with dvdd near the NMOS threshold
vavdd avdd_s 0 pwl(0 0 100n 0 600n {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 100n {dvdd})
rdvdd dvdd_s dvdd 1

* reference, 20 Ohm and 5 nH a pin
vrefp refp_s 0 pwl(0 0 100n 0 600n 2.0)
rrefp refp_s refp_l 20
lrefp refp_l refp 5n
vrefn refn_s 0 pwl(0 0 100n 0 600n 1.0)
rrefn refn_s refn_l 20
lrefn refn_l refn 5n

* input through 1 kOhm a side
vinp inp_s 0 pwl(0 0 100n 0 600n 1.575)
rinp inp_s inp 1k
vinn inn_s 0 pwl(0 0 100n 0 600n 1.425)
rinn inn_s inn 1k

* clock from the end of the supply ramp, control through 50 Ohm, 1 ns edges
vclk clk_s 0 pulse(0 {dvdd} {start+3*period} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50
vpd pd_s 0 pwl(0 0 100n {dvdd} {start+4*period+2n} {dvdd} {start+4*period+3n} 0)
rpd pd_s pd 50
vrst rst_s 0 pwl(0 0 100n {dvdd} {start+14*period+2n} {dvdd} {start+14*period+3n} 0)
rrst rst_s rst 50

xdut inp inn refp refn clk pd rst dout avdd 0 dvdd 0 sdm_core
cdout dout 0 50f

* KLU: Sparse 1.3 takes ten times longer to factor at -20 C
.options klu

.tran 5n {start+270.5*period}

.control
save dout dvdd xdut.v1p xdut.v1n xdut.v2p xdut.v2n
run
rusage all

* sample dout at each rising edge after reset
shell rm -f bits.txt
let k = 0
while k < 256
  let ts = 10n + (15 + k) * 244.140625n
  meas tran level find v(dout) at=$&ts
  meas tran rail find v(dvdd) at=$&ts
  let threshold = rail / 2
  echo "$&level $&threshold" >> bits.txt
  let k = k + 1
end

* swing of both integrators per side
let v1d = v(xdut.v1p) - v(xdut.v1n)
let v2d = v(xdut.v2p) - v(xdut.v2n)
meas tran v1_peak max v1d from=4.5u
meas tran v1_trough min v1d from=4.5u
meas tran v2_peak max v2d from=4.5u
meas tran v2_trough min v2d from=4.5u
.endc
.end
