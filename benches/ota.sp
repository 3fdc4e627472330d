lpf_ota block testbench
.include build/netlist/lpf_ota.spice
.include build/netlist/lpf_bias.spice

.options method=gear reltol=1e-4
.include $ROOT/benches/nodeset_ota.inc

* supplies and the bias cell, en high through 1 kOhm
vss vss 0 0
vdd vdd 0 {vdd}
vens ens 0 dc {vdd}
xren ens en vss rppd w=1u l=3.62u m=1 b=0
xbias en vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lpf_bias
btk tk 0 v=temper

* Copy of vcm for the inputs, output holds and loads. In the filter the inputs sit on
* driven ladder nodes, and the bias cell's vcm output drives nothing but gates, so
* coupling from the outputs and the hold currents must not reach it.
evcm vcmo 0 vcm 0 1

* Gm and input capacitance, outputs held at vcm
* This copy has its own supply, and its ibias is read in vmib, so idd_ua counts one OTA.
vddg vddg 0 {vdd}
vmib ib1 ibg 0
vsgp sgp vcmo dc 0 ac 0.5
vsgn sgn vcmo dc 0 ac -0.5
xrgp sgp gp1 vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xrgn sgn gn1 vss rppd w=1e-6 l=3.6e-6 b=0 m=1
vmgp gp1 gp 0
vmgn gn1 gn 0
vogp gop vcmo 0
vogn gon vcmo 0
xg gp gn gop gon vcm ibg cmg cmg vddg vddg vss lpf_ota

* output admittance and output noise current, inputs at vcm
* The inputs are tied straight to the copy of vcm so that noise_f holds the OTA and its bias alone.
vyp yop vcmo dc 0 ac 0.5
vyn yon vcmo dc 0 ac -0.5
xy vcmo vcmo yop yon vcm ib2 cmy cmy vdd vdd vss lpf_ota
hn1 no1 0 vyp 0.5
hn2 no2 no1 vyn -0.5

* common-mode loop broken between cmo and cmi, 1 pF per wire
* Two copies take the voltage and the current injection, combined as Middlebrook's double injection.
xv vcmo vcmo vop von vcm ib3 cvo cvi vdd vdd vss lpf_ota
vinj cvi cvo dc 0 ac 1
xclvp vop vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xclvn von vss cap_cmim w=25.8e-6 l=25.8e-6 m=1

* current injection at the same break
xi vcmo vcmo iop ion vcm ib4 cio cii vdd vdd vss lpf_ota
vix cnode cii 0
viy cnode cio 0
iinj 0 cnode dc 0 ac 1
xclip iop vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xclin ion vss cap_cmim w=25.8e-6 l=25.8e-6 m=1

* input-to-output common-mode gain, own loop closed, 0.5 pF per output
vsc scm vcmo dc 0 ac 1
xrcp scm icp vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xrcn scm icn vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xc icp icn ocp ocn vcm ib5 cmc cmc vdd vdd vss lpf_ota
xclcp ocp vss cap_cmim w=18.2e-6 l=18.2e-6 m=1
xclcn ocn vss cap_cmim w=18.2e-6 l=18.2e-6 m=1

* HD3 at 2 MHz, 200 and 400 mVpp differential
* Each output goes to vcm through 2.5 kOhm, so it swings about as much as the input, as a ladder node does at 2 MHz.
* The output current is read in the zero-volt sources at the far end of the load.
vs2p s2p vcmo dc 0 sin(0 50m 2meg)
vs2n s2n vcmo dc 0 sin(0 -50m 2meg)
xr2p s2p i2p vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xr2n s2n i2n vss rppd w=1e-6 l=3.6e-6 b=0 m=1
x2 i2p i2n o2p o2n vcm ib6 cm2 cm2 vdd vdd vss lpf_ota
xl2p o2p l2p vss rppd w=1e-6 l=9.35e-6 b=0 m=1
xl2n o2n l2n vss rppd w=1e-6 l=9.35e-6 b=0 m=1
vl2p l2p vcmo 0
vl2n l2n vcmo 0

vs4p s4p vcmo dc 0 sin(0 100m 2meg)
vs4n s4n vcmo dc 0 sin(0 -100m 2meg)
xr4p s4p i4p vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xr4n s4n i4n vss rppd w=1e-6 l=3.6e-6 b=0 m=1
x4 i4p i4n o4p o4n vcm ib7 cm4 cm4 vdd vdd vss lpf_ota
xl4p o4p l4p vss rppd w=1e-6 l=9.35e-6 b=0 m=1
xl4n o4n l4n vss rppd w=1e-6 l=9.35e-6 b=0 m=1
vl4p l4p vcmo 0
vl4n l4n vcmo 0

* eighth bias output into an idle OTA with its outputs free, as in the filter
* Its output common mode shows whether the fixed sinks leave the error amplifier balanced.
xq vcmo vcmo oqp oqn vcm ib8 cmq cmq vdd vdd vss lpf_ota
xclqp oqp vss cap_cmim w=18.2e-6 l=18.2e-6 m=1
xclqn oqn vss cap_cmim w=18.2e-6 l=18.2e-6 m=1

.control

* operating point at rest
op
let idd_ua = (i(vmib) - i(vddg))*1e6
let vcm_v = v(vcm)
let cm_offset_mv = 1e3*((v(oqp) + v(oqn))/2 - v(vcm))
let tkel = v(tk) + 273.15
set tkel = "$&tkel"
print idd_ua vcm_v cm_offset_mv

* small signal: Gm, output admittance and input capacitance
* Each injection runs alone, because every copy couples into the shared vcm net
* through its error amplifier, and would disturb the others' loops.
alter vinj ac = 0
alter iinj ac = 0
alter vsc ac = 0
ac dec 20 1e4 1e9
let gmv = (i(vogp) - i(vogn))/2/(v(gp) - v(gn))
let gmm = mag(gmv)
let gmph = 180/pi*cph(gmv)
let yd = (i(vyn) - i(vyp))/2/(v(yop) - v(yon))
let ydre = real(yd)
let cout = imag(yd)/(2*pi*frequency)
let cinv = imag((i(vmgp) - i(vmgn))/2/(v(gp) - v(gn)))/(2*pi*frequency)
meas ac gm_lf find gmm at=1e5
meas ac gm_10m find gmm at=1e7
meas ac ph_10m find gmph at=1e7
meas ac g_10m find ydre at=1e7
meas ac cout_10m find cout at=1e7
meas ac cin_10m find cinv at=1e7
set gmlf = "$&gm_lf"
set gm0 = "$&gm_lf"
set g0 = "$&g_10m"
let gm_us = gm_lf*1e6
let gm_rout = gm_10m/g_10m
let excess_deg = -ph_10m
let phase_err_deg = excess_deg - 57.2958/gm_rout
let cout_ff = cout_10m*1e15
let cin_ff = cin_10m*1e15
print gm_us gm_rout excess_deg phase_err_deg cout_ff cin_ff

* common-mode loop, voltage injection
alter vsgp ac = 0
alter vsgn ac = 0
alter vyp ac = 0
alter vyn ac = 0
alter vinj ac = 1
ac dec 20 1e4 1e9
let tv = -v(cvo)/v(cvi)
set tvplot = "$curplot"

* common-mode loop, current injection, combined as Middlebrook's double injection
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1e4 1e9
let ti = i(viy)/i(vix)
let tl = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac t_lf find tdb at=1e4
meas ac cm_ugf when tdb=0 fall=1
meas ac cm_ph find tph when tdb=0 fall=1
let cm_pm_deg = 180 + cm_ph
let cm_ugf_mhz = cm_ugf/1e6
let cm_dc_db = t_lf
print cm_dc_db cm_ugf_mhz cm_pm_deg

* input-to-output common-mode gain at 10 kHz
alter iinj ac = 0
alter vsc ac = 1
ac dec 20 1e4 1e9
let acm = mag((v(ocp) + v(ocn))/2/v(scm))
meas ac cm_gain find acm at=1e4
print cm_gain

* headroom: Gm and output conductance with the outputs 100 mV either side of vcm, both signs
alter vsc ac = 0
alter vsgp ac = 0.5
alter vsgn ac = -0.5
alter vyp ac = 0.5
alter vyn ac = -0.5
set gmlow = "$gm0"
set ghigh = "$g0"
foreach vhigh 0.1 -0.1
  let vlow = -$vhigh
  alter vogp dc = $vhigh
  alter vogn dc = $&vlow
  alter vyp dc = $vhigh
  alter vyn dc = $&vlow
  ac dec 10 1e5 1e7
  let gms = mag((i(vogp) - i(vogn))/2/(v(gp) - v(gn)))
  let gs = real((i(vyn) - i(vyp))/2/(v(yop) - v(yon)))
  let gm_side = gms[0]
  let g_side = gs[length(gs) - 1]
  if gm_side < $gmlow
    set gmlow = "$&gm_side"
  end
  if g_side > $ghigh
    set ghigh = "$&g_side"
  end
end
alter vogp dc = 0
alter vogn dc = 0
alter vyp dc = 0
alter vyn dc = 0
let gm_swing_pct = 100*(1 - $gmlow/$gm0)
let gout_swing_ratio = $ghigh/$g0
print gm_swing_pct gout_swing_ratio

* output noise current, white part at 20 MHz
noise v(no2) vsgp lin 2 2e7 4e7
setplot previous
let nsd = onoise_spectrum[0]
let noise_f = nsd^2/(4*1.380649e-23*$tkel*$gmlf)
print noise_f

* HD3 of the output current, two periods after one settling period
tran 2n 1.5u 0.5u
linearize
let npts = length(time)
let wt = unitvec(npts)
let wt[0] = 0.5
let wt[npts-1] = 0.5
let c1 = cos(2*pi*2e6*time)*wt
let s1 = sin(2*pi*2e6*time)*wt
let c3 = cos(2*pi*6e6*time)*wt
let s3 = sin(2*pi*6e6*time)*wt
let i2 = (i(vl2p) - i(vl2n))/2
let i4 = (i(vl4p) - i(vl4n))/2
let h1 = sqrt(mean(i2*c1)^2 + mean(i2*s1)^2)
let h3 = sqrt(mean(i2*c3)^2 + mean(i2*s3)^2)
let hd3_200_dbc = 20*log10(h3/h1)
let cosp = mean(i2*s1)/h1
let sinp = mean(i2*c1)/h1
let b3 = mean(i2*s3)*(4*cosp^3 - 3*cosp) + mean(i2*c3)*(3*sinp - 4*sinp^3)
let hd3_200_sign = b3/abs(b3)
let h1 = sqrt(mean(i4*c1)^2 + mean(i4*s1)^2)
let h3 = sqrt(mean(i4*c3)^2 + mean(i4*s3)^2)
let hd3_400_dbc = 20*log10(h3/h1)
let cosp = mean(i4*s1)/h1
let sinp = mean(i4*c1)/h1
let b3 = mean(i4*s3)*(4*cosp^3 - 3*cosp) + mean(i4*c3)*(3*sinp - 4*sinp^3)
let hd3_400_sign = b3/abs(b3)
let vout_mvpp = 2e3*maximum(v(o2p) - v(o2n))
print hd3_200_dbc hd3_400_dbc vout_mvpp

* sign of each HD3: +1 where the third harmonic, taken at three times the fundamental's
* phase, opposes the fundamental's peaks (compression), -1 where it adds to them
print hd3_200_sign hd3_400_sign
.endc
.end
