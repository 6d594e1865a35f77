sdm wake-up from en through the release of rst
.include spice/sdm.spice
.include spice/sdm_core.spice
.include spice/seq_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=244.140625n start=10n en_delay=2n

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

* rst_n high before the clock starts, en en_delay after a clk edge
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
ven en_s 0 pwl(0 0 {start+4*period+en_delay} 0 {start+4*period+en_delay+1n} {dvdd})
ren en_s en 50

xdut inp inn refp refn clk en rst_n dout valid avdd 0 dvdd 0 sdm
cdout dout 0 50f
cvalid valid 0 50f

* replicas of the ib diode at 10 and 10.1 uA, outside the macro, give the
* voltage band of 1% of the bias current at this corner
vmeas meas 0 {vdd}
idio_lo meas dio_lo 10u
xdio_lo dio_lo dio_lo 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
idio_hi meas dio_hi 10.1u
xdio_hi dio_hi dio_hi 0 0 sg13_hv_nmos w=10u l=4u ng=1 m=1

* KLU: Sparse 1.3 takes ten times longer to factor at -20 C
.options klu

* reltol 1e-3 and trtol 10 hold here since no node inside clkgen edges
* slower than the phase lines; settling and noise decks keep 1e-4
.options reltol=1e-3 trtol=10

.tran 5n {start+19*period}

.control
* ngspice cuts trtol to 1 once the deck holds XSPICE 'A' devices, which
* doubles the time points of the analog core; the bridges and d_cosim keep
* no analog state, so the core keeps the trtol of the options line
set xtrtol=10
save dio_lo dio_hi dvdd en valid xdut.gclk xdut.rst xdut.xcore.ib1 xdut.xcore.ib2 xdut.xcore.vcm
+ xdut.xcore.v1p xdut.xcore.v1n xdut.xcore.v2p xdut.xcore.v2n xdut.xcore.cmc1 xdut.xcore.cmc2
run
rusage all

* sequencer edges for the script after the run; cycle 0 is the first
* edge of the gated clock
let period = 244.140625n
let half = v(dvdd)
let half = half[length(half) - 1] / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran gclk_first when v(xdut.gclk)=$&half rise=1
meas tran rst_fall when v(xdut.rst)=$&half fall=1
meas tran valid_rise when v(valid)=$&half rise=1
shell rm -f edges.txt waves.txt
echo "period $&period" >> edges.txt
echo "en_rise $&en_rise" >> edges.txt
echo "gclk_first $&gclk_first" >> edges.txt
echo "rst_fall $&rst_fall" >> edges.txt
echo "valid_rise $&valid_rise" >> edges.txt

* 1% of the bias current on the ib diodes, from the replica pair at this
* corner
let band_ib = v(dio_hi) - v(dio_lo)
let band_ib = band_ib[length(band_ib) - 1]
echo "band_ib $&band_ib" >> edges.txt

* judged nodes on the 5 ns grid
linearize v(en) v(valid) v(xdut.rst) v(xdut.xcore.ib1) v(xdut.xcore.ib2) v(xdut.xcore.vcm) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n) v(xdut.xcore.cmc1) v(xdut.xcore.cmc2)
wrdata waves.txt v(xdut.xcore.ib1) v(xdut.xcore.ib2) v(xdut.xcore.vcm) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.v2p) v(xdut.xcore.v2n) v(xdut.xcore.cmc1) v(xdut.xcore.cmc2)

* waveforms for the datasheet
wrdata wake.txt v(en) v(valid) v(xdut.rst) v(xdut.xcore.ib1) v(xdut.xcore.vcm) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.cmc1)
.endc
.end
