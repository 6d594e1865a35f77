sdm_core one period of 4 kHz at -3 dBFS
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

* 4 kHz input through 1 kOhm a side, starting as reset ends
vinp inp_s 0 sin(1.5 0.353553 4k {start+14*period+2n})
rinp inp_s inp 1k
vinn inn_s 0 sin(1.5 -0.353553 4k {start+14*period+2n})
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

.tran 5n {start+1039.5*period}

.control
save dout dvdd xdut.v1p xdut.v1n xdut.v2p xdut.v2n
run
rusage all

* sample dout at each rising edge after reset
shell rm -f bits.txt
let k = 0
while k < 1024
  let ts = 10n + (15 + k) * 244.140625n
  meas tran level find v(dout) at=$&ts
  meas tran rail find v(dvdd) at=$&ts
  let threshold = rail / 2
  echo "$&level $&threshold" >> bits.txt
  let k = k + 1
end

* lowest and highest level of each integrator output
meas tran v1p_low min v(xdut.v1p) from=4.5u
meas tran v1n_low min v(xdut.v1n) from=4.5u
meas tran v1p_high max v(xdut.v1p) from=4.5u
meas tran v1n_high max v(xdut.v1n) from=4.5u
meas tran v2p_low min v(xdut.v2p) from=4.5u
meas tran v2n_low min v(xdut.v2n) from=4.5u
.endc
.end
