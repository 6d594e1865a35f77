OTA2 DC gain against output level in its phase-2 feedback
* supplies and references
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
rinp inp vcm 1k
rinn inn vcm 1k
* 10 uA from the bias core, as in sdm_core
iib vdda ib 10u

* phase 2 held, bit 1
vhi hi 0 {vdd}
vlo lo 0 0

* integrator, a differential DC source in series with the gates
xsw inp inn refp refn vcm bpp bpn tpp tpn sump sumn outp outn lo hi lo hi hi lo hi lo hi lo lo hi lo hi vdda 0 int_sw
xc bpp bpn tpp tpn sump sumn gatep gaten outp outn vcm ib lo hi hi lo lo hi lo hi vdda 0 cmc cmref int2_core

vdrive drive 0 dc 0
egp gatep sump drive 0 1
egn gaten sumn drive 0 -1

* comparator input and wiring
cl1 outp 0 50f
cl2 outn 0 50f

* differential and common-mode closing at DC only
lfp outp sump 1G
lfn outn sumn 1G
ecm1 cmx cy outp 0 0.5
ecm2 cy cz outn 0 0.5
ecm3 cz cmref vcm 0 -1
lcm cmx cmc 1G


.control
op
let ocm = (v(outp)+v(outn))/2
let good = (abs(ocm-1.5) lt 0.01)*(abs(v(sump)-1.5) lt 0.01)*(abs(v(sumn)-1.5) lt 0.01)
echo "output cm $&ocm  sump $&v(sump)  sumn $&v(sumn)"
if good lt 1
  echo "operating point misses 1.5 V by more than 10 mV, no figure"
  quit
end

* input offset, gates on the summing nodes in unity feedback
let ota2_offset_mv = (v(gatep) - v(gaten)) * 1e3
print ota2_offset_mv

* sweep the output out to 0.9 V per side, each half from rest, because a
* sweep that starts away from rest can miss its first operating point
dc vdrive 0 -0.9 -5m
let out = v(outp) - v(outn)
let gate = v(gatep) - v(gaten)
let gain_db = db(abs(deriv(out) / deriv(gate)))
meas dc a_rest find gain_db at=0
let gain_rest_db = a_rest
print gain_rest_db
let reach_high = vecmax(out)

dc vdrive 0 0.9 5m
let out = v(outp) - v(outn)
let gate = v(gatep) - v(gaten)
let gain_db = db(abs(deriv(out) / deriv(gate)))
let reach_low = vecmin(out)

* gain at 0.8 V per side, only where both halves reach it
if (dc1.reach_high ge 1.6) & (reach_low le -1.6)
  meas dc a_low find gain_db when out=-1.6
  setplot dc1
  meas dc a_high find gain_db when out=1.6
  let gain_08_db = min(a_high, dc2.a_low)
  print gain_08_db
else
  echo "output reaches only $&reach_low to $&dc1.reach_high V, short of 0.8 V per side"
end
.endc
.end
