OTA1 settling of a 1 V differential output step in phase 2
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
iib vdda ib 10u

* clocks, phase 1 first, reset over the first cycle, bit 0 so dn selects
.param tper=244.14n
vp1 p1s 0 pulse({vdd} 0 110n 1n 1n 132.14n {tper})
vp1b p1bs 0 pulse(0 {vdd} 110n 1n 1n 132.14n {tper})
vp1d p1ds 0 pulse({vdd} 0 113n 1n 1n 132.14n {tper})
vp1db p1dbs 0 pulse(0 {vdd} 113n 1n 1n 132.14n {tper})
vp2 p2s 0 pulse(0 {vdd} 119n 1n 1n 110n {tper})
vp2b p2bs 0 pulse({vdd} 0 119n 1n 1n 110n {tper})
vp2d p2ds 0 pulse(0 {vdd} 122n 1n 1n 110n {tper})
vp2db p2dbs 0 pulse({vdd} 0 122n 1n 1n 110n {tper})
vrst rsts 0 pulse({vdd} 0 236n 1n 1n 1u 2u)
vrstb rstbs 0 pulse(0 {vdd} 236n 1n 1n 1u 2u)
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
xc bpp bpn tpp tpn sump sumn sump sumn outp outn vcm ib p1 p1b p2 p2b rst rstb pd pdb vdda 0 cmc cmref int1_core

* next stage: Cs of the second integrator through its sampling switch
xl1 outp ldp cap_cmim w=25.8u l=25.8u m=1
xl2 outn ldn cap_cmim w=25.8u l=25.8u m=1
cl1 outp 0 30f
cl2 outn 0 30f
rl1 ldp vcm 1k
rl2 ldn vcm 1k

.control
save v(outp) v(outn) i(vdd)
tran 0.1n 478n 0 0.1n
let vd = v(outp)-v(outn)
meas tran vfin find vd at=472n
meas tran vstart find vd at=362n
let err = abs(vd-vfin)
meas tran tlast when err=1m fall=last
let settle_ns = (tlast-363.14e-9)*1e9
let step = vfin-vstart
meas tran iavg avg i(vdd) from=250n to=470n
let idd_ua = -iavg*1e6
echo "step $&step V, final $&vfin V, supply current $&idd_ua uA"
print settle_ns
.endc
.end
