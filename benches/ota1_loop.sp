OTA1 loop gain at both switch states
* supplies and references
vdd vdd 0 {vdd}
vrp refp0 0 2.0
vrn refn0 0 1.0
vcm vcm0 0 1.5

* switch states: A is phase 2, B is phase 1
vhi hi0 0 {vdd}
rhi hi0 hi 50
vlo lo0 0 0
rlo lo0 lo 50

* ac drives
vac vac 0 dc 0 ac 0
vii vii 0 dc 0 ac 0
vcmo vcmo 0 dc 0 ac 0
vcmc vcmc 0 dc 0 ac 0

* copies for the differential loop, the sense path and the forward path
xa vdd vcm0 refp0 refn0 lo hi hi lo vac 0 0 0 stage
xb vdd vcm0 refp0 refn0 hi lo lo hi vac 0 0 0 stage
xc vdd vcm0 refp0 refn0 lo hi hi lo 0 0 vcmo 0 stage cfo=1
xd vdd vcm0 refp0 refn0 hi lo lo hi 0 0 vcmo 0 stage cfo=1
xe vdd vcm0 refp0 refn0 lo hi hi lo 0 0 0 vcmc stage cfc=1
xf vdd vcm0 refp0 refn0 hi lo lo hi 0 0 0 vcmc stage cfc=1
xg vdd vcm0 refp0 refn0 lo hi hi lo 0 vii 0 0 stage
xh vdd vcm0 refp0 refn0 hi lo lo hi 0 vii 0 0 stage

* integrator at one switch state, both loops closed at DC
.subckt stage vdd vcm0 refp0 refn0 s1 s1b s2 s2b vac vii vcmo vcmc params: cfo=1e-18 cfc=1e-18
* own supply and reference impedances
rdd vdd vdda 1
rrp refp0 refp1 20
lrp refp1 refp 5n
rrn refn0 refn1 20
lrn refn1 refn 5n
rcm vcm0 vcm 20
* 20 uA from the bias core, as in sdm_core
iib vdda ib 20u
* switches
xsw inp inn refp refn vcm bpp bpn tpp tpn sump sumn outp outn s1 s1b s1 s1b s2 s2b s2 s2b s2 s2b 0 vdda 0 vdda vdda 0 int_sw
rinp inp vcm 1k
rinn inn vcm 1k
* integrator core, ac and noise sources in series with the gates
xcore bpp bpn tpp tpn sump sumn gatep gaten outp outn vcm ib s1 s1b s2 s2b 0 vdda 0 vdda vdda 0 cmc cmref int1_core
egp gatep sump vac 0 0.5
egn gaten sumn vac 0 -0.5
gip 0 sump vii 0 0.5
gin 0 sumn vii 0 -0.5
* next stage sampling capacitors
xl1 outp ldp cap_cmim w=25.8u l=25.8u m=1
xl2 outn ldn cap_cmim w=25.8u l=25.8u m=1
cl1 outp 0 30f
cl2 outn 0 30f
rl1 ldp vcm 1k
rl2 ldn vcm 1k
* differential and common-mode closing at DC only
lfp outp sump 1G
lfn outn sumn 1G
ecm1 cmx cy outp 0 0.5
ecm2 cy cz outn 0 0.5
ecm3 cz cmref vcm 0 -1
lcm cmx cmc 1G
* common-mode forcing for the loop split
cfo1 vcmo outp {cfo}
cfo2 vcmo outn {cfo}
cfc vcmc cmc {cfc}
.ends

.control
op
let good = 0
let ocm = (v(xa.outp)+v(xa.outn))/2
let good = good + (abs(ocm-1.5) lt 0.01)*(abs(v(xa.sump)-1.5) lt 0.01)*(abs(v(xa.sumn)-1.5) lt 0.01)
echo "copy a: output cm $&ocm  sump $&v(xa.sump)  sumn $&v(xa.sumn)"
let ocm = (v(xb.outp)+v(xb.outn))/2
let good = good + (abs(ocm-1.5) lt 0.01)*(abs(v(xb.sump)-1.5) lt 0.01)*(abs(v(xb.sumn)-1.5) lt 0.01)
echo "copy b: output cm $&ocm  sump $&v(xb.sump)  sumn $&v(xb.sumn)"
let ocm = (v(xc.outp)+v(xc.outn))/2
let good = good + (abs(ocm-1.5) lt 0.01)*(abs(v(xc.sump)-1.5) lt 0.01)*(abs(v(xc.sumn)-1.5) lt 0.01)
echo "copy c: output cm $&ocm  sump $&v(xc.sump)  sumn $&v(xc.sumn)"
let ocm = (v(xd.outp)+v(xd.outn))/2
let good = good + (abs(ocm-1.5) lt 0.01)*(abs(v(xd.sump)-1.5) lt 0.01)*(abs(v(xd.sumn)-1.5) lt 0.01)
echo "copy d: output cm $&ocm  sump $&v(xd.sump)  sumn $&v(xd.sumn)"
let ocm = (v(xe.outp)+v(xe.outn))/2
let good = good + (abs(ocm-1.5) lt 0.01)*(abs(v(xe.sump)-1.5) lt 0.01)*(abs(v(xe.sumn)-1.5) lt 0.01)
echo "copy e: output cm $&ocm  sump $&v(xe.sump)  sumn $&v(xe.sumn)"
let ocm = (v(xf.outp)+v(xf.outn))/2
let good = good + (abs(ocm-1.5) lt 0.01)*(abs(v(xf.sump)-1.5) lt 0.01)*(abs(v(xf.sumn)-1.5) lt 0.01)
echo "copy f: output cm $&ocm  sump $&v(xf.sump)  sumn $&v(xf.sumn)"
let ocm = (v(xg.outp)+v(xg.outn))/2
let good = good + (abs(ocm-1.5) lt 0.01)*(abs(v(xg.sump)-1.5) lt 0.01)*(abs(v(xg.sumn)-1.5) lt 0.01)
echo "copy g: output cm $&ocm  sump $&v(xg.sump)  sumn $&v(xg.sumn)"
let ocm = (v(xh.outp)+v(xh.outn))/2
let good = good + (abs(ocm-1.5) lt 0.01)*(abs(v(xh.sump)-1.5) lt 0.01)*(abs(v(xh.sumn)-1.5) lt 0.01)
echo "copy h: output cm $&ocm  sump $&v(xh.sump)  sumn $&v(xh.sumn)"
let idd = -i(vdd)*1e6/8
echo "supply current of one copy with its bias input, uA: $&idd"
if good lt 8
  echo "operating point misses 1.5 V by more than 10 mV, no figure"
  quit
end

alter vac acmag=1
alter vii acmag=1
alter vcmo acmag=1
alter vcmc acmag=1
ac dec 40 1k 2g

* differential loop, A is phase 2 and B is phase 1
* series voltage run (A, B) and shunt current run (G, H) combined after Tian
let ka = (v(xa.sump)-v(xa.sumn))/(v(xa.gatep)-v(xa.gaten))
let kb = (v(xb.sump)-v(xb.sumn))/(v(xb.gatep)-v(xb.gaten))
let ma = i(e.xg.egn)-i(e.xg.egp)
let mb = i(e.xh.egn)-i(e.xh.egp)
let ta = (-ka-(1-ka)*ma)/(1+(1-ka)*ma)
let tb = (-kb-(1-kb)*mb)/(1+(1-kb)*mb)
let dba = db(ta)
let dbb = db(tb)
let pha = 180+cph(ta)*180/pi
let phb = 180+cph(tb)*180/pi
meas ac fca when dba=0 fall=1
meas ac fcb when dbb=0 fall=1
meas ac pma find pha when dba=0 fall=1
meas ac pmb find phb when dbb=0 fall=1
meas ac a0a find dba at=1k
meas ac a0b find dbb at=1k
echo "phase 2: crossover $&fca Hz  margin $&pma deg  loop gain at 1 kHz $&a0a dB"
echo "phase 1: crossover $&fcb Hz  margin $&pmb deg  loop gain at 1 kHz $&a0b dB"

* common-mode loop, sense path times forward path
let tca = -v(xc.cmc)*(v(xe.outp)+v(xe.outn))/2
let tcb = -v(xd.cmc)*(v(xf.outp)+v(xf.outn))/2
let dbca = db(tca)
let dbcb = db(tcb)
let phca = 180+cph(tca)*180/pi
let phcb = 180+cph(tcb)*180/pi
meas ac fcca when dbca=0 fall=1
meas ac fccb when dbcb=0 fall=1
meas ac pmca find phca when dbca=0 fall=1
meas ac pmcb find phcb when dbcb=0 fall=1
meas ac hsa find vm(xc.cmc) at=1k
echo "cm phase 2: crossover $&fcca Hz  margin $&pmca deg  sense gain $&hsa"
echo "cm phase 1: crossover $&fccb Hz  margin $&pmcb deg"

* loop gain of both phases for the datasheet
wrdata loop_gain.txt dba pha dbb phb

let pm_deg = min(pma, pmb)
let cm_pm_deg = min(pmca, pmcb)
print pm_deg
print cm_pm_deg
.endc
.end
