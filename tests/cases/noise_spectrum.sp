* generator of noise_spectrum.txt: one 4-fin nmos_lvt held at vgs = vds = 0.45 v at tt, 25 c
* run from tests/cases with the asap7 osdi model loaded (ngspice -b noise_spectrum.sp), then
* prepend the comment line that noise_spectrum.txt begins with
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k noisy=0
Vg g 0 0.45
Vd d 0 0.45
Hs sns 0 Vd 1
Nm d g 0 0 nmos_lvt nfin=4
.control
noise v(sns) Vnin dec 10 1e6 1e11
wrdata noise_spectrum_raw.txt noise1.onoise_spectrum
.endc
.end
