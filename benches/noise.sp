* Filter output noise
.include $ROOT/benches/filter.inc
.include $ROOT/benches/nodeset.inc

vdd vdd 0 dc {vdd}
vens ens 0 dc {vdd}
vip sip vcm dc 0 ac 0.5
vin sin vcm dc 0 ac 0.5 180

.include $ROOT/benches/trim.inc

.control
* Integrate the differential output noise from 100 kHz to 10 MHz
noise v(outp,outn) vip dec 20 100k 10meg
let vn_uvrms = onoise_total * 1e6
print vn_uvrms

* Keep the density for the datasheet plot
setplot previous
wrdata noise_density.txt onoise_spectrum
.endc
.end
