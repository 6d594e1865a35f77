OTA1 DC gain against output level in its phase-2 feedback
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
* 20 uA from the bias core, as in sdm_core
iib vdda ib 20u

* phase 2 held, bit 1
vhi hi 0 {vdd}
vlo lo 0 0

* integrator, a differential DC source in series with the gates
xsw inp inn refp refn vcm bpp bpn tpp tpn sump sumn outp outn lo hi lo hi hi lo hi lo hi lo lo hi lo hi vdda 0 int_sw
xc bpp bpn tpp tpn sump sumn gatep gaten outp outn vcm ib lo hi hi lo lo hi lo hi vdda 0 cmc cmref int1_core

vdrive drive 0 dc 0 ac 1
egp gatep sump drive 0 1
egn gaten sumn drive 0 -1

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
let ota1_offset_mv = (v(gatep) - v(gaten)) * 1e3
print ota1_offset_mv

* small-signal gain at each output level from an AC point at 1 Hz, where
* the 1 GH inductors hold the loop open, at the DC operating point of that
* level; the gate difference of a DC sweep moves by microvolts, below what
* the solver resolves on 1.5 V nodes
shell rm -f gain_levels.txt gain_points.txt
setplot const
let level = -18
while level le 18
  let drive = -level / 20
  alter vdrive dc = $&drive
  op
  let out_dc = v(outp) - v(outn)
  let gate_dc = v(gatep) - v(gaten)
  echo "$&out_dc $&gate_dc" >> gain_levels.txt
  ac lin 1 1 1
  let gain = mag((v(outp) - v(outn)) / (v(gatep) - v(gaten)))
  echo "$&gain" >> gain_points.txt
  setplot const
  let level = level + 1
end
.endc
.end
