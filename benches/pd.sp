sdm power-down current, clk running
.include spice/sdm.spice
.include spice/sdm_core.spice
.include build/seq/seq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=244.140625n start=10n

* dvdd up first, then avdd, 1 Ohm each; ramping both together lets the
* clk shifter fight its power-down default with dvdd near the NMOS threshold
* avdd ramps in fifty straight 10 ns pieces, each a breakpoint, so that no
* step carries the delay lines of clkgen whole through the point near the
* threshold where all their stages resolve at once
vavdd avdd_s 0 pwl(0 0 100n {0*vdd} 110n {0.02*vdd} 120n {0.04*vdd} 130n {0.06*vdd} 140n {0.08*vdd} 150n {0.1*vdd} 160n {0.12*vdd} 170n {0.14*vdd} 180n {0.16*vdd} 190n {0.18*vdd}
+ 200n {0.2*vdd} 210n {0.22*vdd} 220n {0.24*vdd} 230n {0.26*vdd} 240n {0.28*vdd} 250n {0.3*vdd} 260n {0.32*vdd} 270n {0.34*vdd} 280n {0.36*vdd} 290n {0.38*vdd}
+ 300n {0.4*vdd} 310n {0.42*vdd} 320n {0.44*vdd} 330n {0.46*vdd} 340n {0.48*vdd} 350n {0.5*vdd} 360n {0.52*vdd} 370n {0.54*vdd} 380n {0.56*vdd} 390n {0.58*vdd}
+ 400n {0.6*vdd} 410n {0.62*vdd} 420n {0.64*vdd} 430n {0.66*vdd} 440n {0.68*vdd} 450n {0.7*vdd} 460n {0.72*vdd} 470n {0.74*vdd} 480n {0.76*vdd} 490n {0.78*vdd}
+ 500n {0.8*vdd} 510n {0.82*vdd} 520n {0.84*vdd} 530n {0.86*vdd} 540n {0.88*vdd} 550n {0.9*vdd} 560n {0.92*vdd} 570n {0.94*vdd} 580n {0.96*vdd} 590n {0.98*vdd}
+ 600n {1*vdd})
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

* input at mid scale through 1 kOhm a side
vinp inp_s 0 pwl(0 0 100n 0 600n 1.5)
rinp inp_s inp 1k
vinn inn_s 0 pwl(0 0 100n 0 600n 1.5)
rinn inn_s inn 1k

* clock from the end of the supply ramp, rst_n released, en stays low; the
* sequencer is its gate netlist here, so that every flop and the clock gate
* that see clk in power-down draw their real current
* clk with each 1 ns edge in ten straight pieces, so that every piece is a
* breakpoint and no step crosses the switching point of a logic cell whole
vclk clk_s 0 pwl(0 0 {start+3*period} 0 {start+3*period+0.1n} {0.1*dvdd} {start+3*period+0.2n} {0.2*dvdd}
+ {start+3*period+0.3n} {0.3*dvdd} {start+3*period+0.4n} {0.4*dvdd} {start+3*period+0.5n} {0.5*dvdd} {start+3*period+0.6n} {0.6*dvdd}
+ {start+3*period+0.7n} {0.7*dvdd} {start+3*period+0.8n} {0.8*dvdd} {start+3*period+0.9n} {0.9*dvdd} {start+3*period+1n} {1*dvdd}
+ {start+3*period+period/2} {dvdd} {start+3*period+period/2+0.1n} {0.9*dvdd} {start+3*period+period/2+0.2n} {0.8*dvdd} {start+3*period+period/2+0.3n} {0.7*dvdd}
+ {start+3*period+period/2+0.4n} {0.6*dvdd} {start+3*period+period/2+0.5n} {0.5*dvdd} {start+3*period+period/2+0.6n} {0.4*dvdd} {start+3*period+period/2+0.7n} {0.3*dvdd}
+ {start+3*period+period/2+0.8n} {0.2*dvdd} {start+3*period+period/2+0.9n} {0.1*dvdd} {start+3*period+period/2+1n} {0*dvdd} {start+4*period} 0) r={start+3*period}
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 100n 0 {start+2*period} 0 {start+2*period+1n} {dvdd})
rrstn rstn_s rst_n 50
ven en_s 0 0
ren en_s en 50

xdut inp inn refp refn clk en rst_n dout valid avdd 0 dvdd 0 sdm
cdout dout 0 50f
cvalid valid 0 50f

* KLU: Sparse 1.3 takes ten times longer to factor at -20 C
.options klu

* the configuration's reltol 1e-4 stays here: at 1e-3 the gate netlist of
* the sequencer stopped the ss_cold run at -20 C during the dvdd ramp

.tran 5n {start+24*period}

.control
save i(vavdd) i(vdvdd)
run

* average over the last 16 cycles
let from = 10n + 8 * 244.140625n
let to = from + 16 * 244.140625n
meas tran iavdd avg i(vavdd) from=$&from to=$&to
meas tran idvdd avg i(vdvdd) from=$&from to=$&to
let avdd_ua = -iavdd * 1e6
let dvdd_ua = -idvdd * 1e6

* count each supply by magnitude: at ss_cold and -20 C the reference and
* input return a fraction of a nanoampere through avdd
let ipd_ua = abs(avdd_ua) + abs(dvdd_ua)
print avdd_ua dvdd_ua
print ipd_ua
.endc
.end
