sdm recovery from a low pulse of en in conversion
.include spice/sdm.spice
.include spice/sdm_core.spice
.include spice/seq_cosim.spice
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

* input at mid scale through 1 kOhm a side
vinp inp_s 0 pwl(0 0 100n 0 600n 1.5)
rinp inp_s inp 1k
vinn inn_s 0 pwl(0 0 100n 0 600n 1.5)
rinn inn_s inn 1k

* rst_n high before the clock starts, en 2 ns after a clk edge; two
* cycles after valid, 60 ns into phase 1, en drops for 5 ns between its
* 1 ns edges, as a glitch on the enable line would
.param t_low={start+21*period+60n} width=5n
vclk clk_s 0 pulse(0 {dvdd} {start+3*period} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50
vrstn rstn_s 0 pwl(0 0 100n 0 {start+2*period} 0 {start+2*period+1n} {dvdd})
rrstn rstn_s rst_n 50
ven en_s 0 pwl(0 0 {start+4*period+2n} 0 {start+4*period+3n} {dvdd}
+ {t_low} {dvdd} {t_low+1n} 0 {t_low+1n+width} 0 {t_low+2n+width} {dvdd})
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

.tran 5n {start+48*period}

.control
* ngspice cuts trtol to 1 once the deck holds XSPICE 'A' devices, which
* doubles the time points of the analog core; the bridges and d_cosim keep
* no analog state, so the core keeps the default trtol of 7
set xtrtol=7
save dio_lo dio_hi dvdd en valid xdut.pd xdut.gclk xdut.rst xdut.xcore.ib1 xdut.xcore.ib2 xdut.xcore.vcm
+ xdut.xcore.v1p xdut.xcore.v1n xdut.xcore.v2p xdut.xcore.v2n xdut.xcore.cmc1 xdut.xcore.cmc2
run
rusage all

* edges of the pulse and of the sequencer; the script after the run
* judges them
let period = 244.140625n
let half = v(dvdd)
let half = half[length(half) - 1] / 2
let t_low = 10n + 21 * period + 60n
meas tran en_fall when v(en)=$&half fall=1 td=$&t_low
meas tran en_rise when v(en)=$&half rise=1 td=$&t_low
meas tran pd_peak max v(xdut.pd) from=$&t_low to=$&en_rise
meas tran pd_fall when v(xdut.pd)=$&half fall=1 td=$&t_low
meas tran rst_rise when v(xdut.rst)=$&half rise=1 td=$&t_low
meas tran valid_fall when v(valid)=$&half fall=1 td=$&t_low
meas tran gclk_restart when v(xdut.gclk)=$&half rise=1 td=$&en_rise
meas tran rst_fall when v(xdut.rst)=$&half fall=1 td=$&en_rise
meas tran valid_rise when v(valid)=$&half rise=1 td=$&en_rise
shell rm -f edges.txt samples.txt
echo "period $&period" >> edges.txt
echo "half $&half" >> edges.txt
echo "en_fall $&en_fall" >> edges.txt
echo "en_rise $&en_rise" >> edges.txt
echo "pd_peak $&pd_peak" >> edges.txt
echo "pd_fall $&pd_fall" >> edges.txt
echo "rst_rise $&rst_rise" >> edges.txt
echo "valid_fall $&valid_fall" >> edges.txt
echo "gclk_restart $&gclk_restart" >> edges.txt
echo "rst_fall $&rst_fall" >> edges.txt
echo "valid_rise $&valid_rise" >> edges.txt

* 1% of the bias current on the ib diodes, from the replica pair
let band_ib = v(dio_hi) - v(dio_lo)
let band_ib = band_ib[length(band_ib) - 1]
echo "band_ib $&band_ib" >> edges.txt

* each node at the end of phase 2, once a cycle, from the first cycle of
* conversion to the end
let k = 19
while k < 48
  let ts = 10n + k * period - 3n
  meas tran ib1 find v(xdut.xcore.ib1) at=$&ts
  meas tran ib2 find v(xdut.xcore.ib2) at=$&ts
  meas tran vcm find v(xdut.xcore.vcm) at=$&ts
  meas tran a find v(xdut.xcore.v1p) at=$&ts
  meas tran b find v(xdut.xcore.v1n) at=$&ts
  let cm1 = (a + b) / 2
  meas tran a find v(xdut.xcore.v2p) at=$&ts
  meas tran b find v(xdut.xcore.v2n) at=$&ts
  let cm2 = (a + b) / 2
  meas tran cmc1 find v(xdut.xcore.cmc1) at=$&ts
  meas tran cmc2 find v(xdut.xcore.cmc2) at=$&ts
  echo "$&ts $&ib1 $&ib2 $&vcm $&cm1 $&cm2 $&cmc1 $&cmc2" >> samples.txt
  let k = k + 1
end
.endc
.end
