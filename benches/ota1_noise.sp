OTA1 input noise in its phase-2 feedback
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

* integrator, noise source in series with the gatep port
xsw inp inn refp refn vcm bpp bpn tpp tpn sump sumn outp outn lo hi lo hi hi lo hi lo hi lo lo hi lo hi vdda 0 int_sw
xc bpp bpn tpp tpn sump sumn gatep sumn outp outn vcm ib lo hi hi lo lo hi lo hi vdda 0 cmc cmref int1_core
vnz nz sump dc 0 ac 1
rser nz gatep 1m

* thermal noise of 10 kOhm at the run temperature, for the referral check
bexpect expect 0 v={sqrt(4*1.380649e-23*(temper+273.15)*1e4)*1e9}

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
noise v(outp,outn) vnz lin 1 8k 8k
let bare = inoise_spectrum
set bare_value = $&bare
let expected_nv = v(op1.expect)
set expected_value = $&expected_nv

* check the referral: 10 kOhm in series with the gate must add its own 4kTR
alter rser resistance=10k
noise v(outp,outn) vnz lin 1 8k 8k
let added_nv = sqrt(inoise_spectrum^2 - $bare_value^2) * 1e9
let check_error_pct = (added_nv - $expected_value) / $expected_value * 100
print added_nv check_error_pct
if abs(check_error_pct) gt 5
  echo "10 kOhm at the gate does not read its own noise, no figure"
  quit
end
let vn_8k_nv = $bare_value * 1e9
print vn_8k_nv

* white floor at 1 MHz for the flicker corner, without the check resistor
alter rser resistance=1m
noise v(outp,outn) vnz lin 1 1meg 1meg
let vn_1mhz_nv = inoise_spectrum * 1e9
print vn_1mhz_nv
.endc
.end
