Sampling capacitor Cs at the corner
* one Cs unit of the integrators, 25.8 um square
xcs top 0 cap_cmim w=25.8u l=25.8u m=1
vac top 0 dc 1.5 ac 1

.control
ac lin 1 1meg 1meg
let cs_pf = mag(i(vac)) / (2 * pi * 1e6) * 1e12
print cs_pf
.endc
.end
