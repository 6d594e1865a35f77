OTA2 settling of a 1 V differential output step in phase 2
* supplies, references, input at +1 V differential
vdd vdd 0 {vdd}
rdd vdd vdda 1
vrp refp0 0 2.0
rrp refp0 refp1 20
lrp refp1 refp 5n
vrn refn0 0 1.0
rrn refn0 refn1 20
lrn refn1 refn 5n
vcm vcm0 0 1.5
rcm vcm0 vcm 20
vip inp0 0 2.0
rip inp0 inp 1k
vin inn0 0 1.0
rin inn0 inn 1k
* 10 uA from the bias core, as in sdm_core
iib vdda ib 10u

* clocks: a reset cycle, phase 1, then a phase 2 held for 1 us so that a slow tail shows
vp1 p1s 0 pwl(0 {vdd} 110n {vdd} 111n 0 243.14n 0 244.14n {vdd} 354.14n {vdd} 355.14n 0)
vp1b p1bs 0 pwl(0 0 110n 0 111n {vdd} 243.14n {vdd} 244.14n 0 354.14n 0 355.14n {vdd})
vp1d p1ds 0 pwl(0 {vdd} 113n {vdd} 114n 0 246.14n 0 247.14n {vdd} 357.14n {vdd} 358.14n 0)
vp1db p1dbs 0 pwl(0 0 113n 0 114n {vdd} 246.14n {vdd} 247.14n 0 357.14n 0 358.14n {vdd})
vp2 p2s 0 pwl(0 0 119n 0 120n {vdd} 230n {vdd} 231n 0 363.14n 0 364.14n {vdd})
vp2b p2bs 0 pwl(0 {vdd} 119n {vdd} 120n 0 230n 0 231n {vdd} 363.14n {vdd} 364.14n 0)
vp2d p2ds 0 pwl(0 0 122n 0 123n {vdd} 233n {vdd} 234n 0 366.14n 0 367.14n {vdd})
vp2db p2dbs 0 pwl(0 {vdd} 122n {vdd} 123n 0 233n 0 234n {vdd} 366.14n {vdd} 367.14n 0)
vrst rsts 0 pwl(0 {vdd} 236n {vdd} 237n 0)
vrstb rstbs 0 pwl(0 0 236n 0 237n {vdd})
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1d p1ds p1d 50
rp1db p1dbs p1db 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2d p2ds dn 50
rp2db p2dbs dnb 50
rrst rsts rst 50
rrstb rstbs rstb 50
vpd pd 0 0
vpdb pdb 0 {vdd}
vdp dp 0 0
vdpb dpb 0 {vdd}

* integrator with its switches
xsw inp inn refp refn vcm bpp bpn tpp tpn sump sumn outp outn p1 p1b p1d p1db p2 p2b dn dnb 0 vdda dn dnb rst rstb vdda 0 int_sw
xc bpp bpn tpp tpn sump sumn sump sumn outp outn vcm ib p1 p1b p2 p2b rst rstb pd pdb vdda 0 cmc cmref int2_core

* next stage: the comparator, in reset through phase 2, and its input wires
xcmp outp outn p1 bit bit_b vdda 0 comparator
cl1 outp 0 30f
cl2 outn 0 30f

.control
save v(outp) v(outn) i(vdd)
tran 0.1n 1364n 0 0.1n
let vd = v(outp)-v(outn)

* final value at the end of the long phase 2, and what a 110 ns phase would have read
meas tran vfin find vd at=1360n
meas tran vstart find vd at=362n
meas tran vshort find vd at=472n
let err = abs(vd-vfin)
meas tran tlast when err=1m fall=last
let settle_ns = (tlast-363.14e-9)*1e9
let step = vfin-vstart
let tail_mv = (vfin-vshort)*1e3
meas tran iavg avg i(vdd) from=250n to=470n
let idd_ua = -iavg*1e6
echo "step $&step V, final $&vfin V, tail after 110 ns $&tail_mv mV, supply current $&idd_ua uA"
print settle_ns

* both outputs for the single-ended slew, read after the run
wrdata settle_sides.txt v(outp) v(outn)
.endc
.end
