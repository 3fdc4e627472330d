lpf_ota card figures beyond the block bench
.include build/netlist/lpf_ota.spice
.include build/netlist/lpf_bias.spice

.options method=gear reltol=1e-4

* supplies and the bias cell, en high through 1 kOhm
vss vss 0 0
vdd vdd 0 {vdd}
vens ens 0 dc {vdd}
xren ens en vss rppd w=1u l=3.62u m=1 b=0
xbias en vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lpf_bias
btk tk 0 v=temper

* Copy of vcm for the holds, as in the block bench
evcm vcmo 0 vcm 0 1

* Outputs driven, inputs held at vcm through ammeters
vrp rip vcmo 0
vrn rin vcmo 0
vyp yop vcmo dc 0 ac 0.5
vyn yon vcmo dc 0 ac -0.5
xr rip rin yop yon vcm ib1 cmr cmr vdd vdd vss lpf_ota
hn1 no1 0 vyp 0.5
hn2 no2 no1 vyn -0.5

* Even-order output current: 200 mVpp differential at 2 MHz through 1 kOhm per wire,
* outputs held at vcm through ammeters
vep sep vcmo dc 0 sin(0 50m 2meg)
ven sen vcmo dc 0 sin(0 -50m 2meg)
xrep sep iep vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xren2 sen ien vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xe iep ien oep oen vcm ib2 cme cme vdd vdd vss lpf_ota
vhp oep vcmo 0
vhn oen vcmo 0

* Gm against input common mode, own loop closed, 1 pF per output as on n1 and n3, the
* outputs held together by an ammeter so that only their difference is pinned
vkp kp vcmo dc 0 ac 0.5
vkn kn vcmo dc 0 ac -0.5
xk kp kn okp okn vcm ib3 cmk cmk vdd vdd vss lpf_ota
vkd okp okn 0
xckp okp vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xckn okn vss cap_cmim w=25.8e-6 l=25.8e-6 m=1

* Common-mode output admittance, inputs at vcm. The loop is opened for AC only, by an
* inductor from cmo to cmi and a capacitor that grounds cmi.
vap ap vcmo dc 0 ac 0
van an vcmo dc 0 ac 0
xa vcmo vcmo ap an vcm ib4 cao cai vdd vdd vss lpf_ota
lbreak cao cai 1e6
cbreak cai vss 1

* Output common mode of a free OTA: 200 mVpp differential at 2 MHz through 1 kOhm per wire,
* 1 pF per output, own loop closed, the outputs held together by an ammeter
vfp sfp vcmo dc 0 sin(0 50m 2meg)
vfn sfn vcmo dc 0 sin(0 -50m 2meg)
xrfp sfp ifp vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xrfn sfn ifn vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xf ifp ifn ofp ofn vcm ib5 cmf cmf vdd vdd vss lpf_ota
vfd ofp ofn 0
xcfp ofp vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcfn ofn vss cap_cmim w=25.8e-6 l=25.8e-6 m=1

* Input common mode into the inputs and through to the held outputs
vcc cc vcmo dc 0 ac 0
vci cc ci 0
xc ci ci ocp ocn vcm ib6 cmc cmc vdd vdd vss lpf_ota
vcp ocp vcmo 0
vcn ocn vcmo 0

* Gm moved by an input common mode at twice the tone: 20 mV at 4 MHz on both inputs under
* 20 mVpp differential at 2 MHz, own loop closed, 1 pF per output, outputs held together
vmc mc vcmo dc 0 sin(0 20m 4meg 0 0 90)
vmp mp mc dc 0 sin(0 10m 2meg)
vmn mn mc dc 0 sin(0 -10m 2meg)
xm mp mn omp omn vcm ib7 cmm cmm vdd vdd vss lpf_ota
vmd omp omn 0
xcmp omp vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcmn omn vss cap_cmim w=25.8e-6 l=25.8e-6 m=1

* Load of the block bench's loop probe, alone
vlr lr vss dc 0 ac 0
xcl lr vss cap_cmim w=25.8e-6 l=25.8e-6 m=1

* Park the other bias outputs on a common sink
vpark ibx vss 0
rp8 ib8 ibx 1k

.control
op
let tkel = v(tk) + 273.15
set tkel = "$&tkel"

* reverse admittance at 10 MHz: input current over the differential output voltage
alter vkp ac = 0
alter vkn ac = 0
ac lin 1 1e7 1e7
let yrev = (i(vrp) - i(vrn))/2/(v(yop) - v(yon))
let crev_ff = 1e15*imag(yrev)/(2*pi*1e7)
print crev_ff

* common-mode output capacitance per wire at 4 MHz, and the probe's load alone
alter vyp ac = 0
alter vyn ac = 0
alter vap ac = 1
alter van ac = 1
alter vlr ac = 1
ac lin 1 4e6 4e6
let ycm = -(i(vap) + i(van))/2
let ccm_ff = 1e15*imag(ycm)/(2*pi*4e6)
let gocm_us = 1e6*real(ycm)
let cload_ff = 1e15*imag(-i(vlr))/(2*pi*4e6)
print ccm_ff gocm_us cload_ff

* input common-mode capacitance per wire, and the current sourced into each output per volt
alter vap ac = 0
alter van ac = 0
alter vlr ac = 0
alter vcc ac = 1
ac lin 1 4e6 4e6
let cicm_ff = 1e15*imag(i(vci)/2)/(2*pi*4e6)
let gcc_us = 1e6*real((i(vcp) + i(vcn))/2)
let ccc_ff = 1e15*imag((i(vcp) + i(vcn))/2)/(2*pi*4e6)
print cicm_ff gcc_us ccc_ff
alter vcc ac = 0

* Gm at 100 kHz with the input common mode 25 mV below, at and above vcm
alter vap ac = 0
alter van ac = 0
alter vlr ac = 0
alter vkp ac = 0.5
alter vkn ac = -0.5
alter vkp dc = -0.025
alter vkn dc = -0.025
ac lin 1 1e5 1e5
let gm_cmlow_us = 1e6*real(i(vkd)/(v(kp) - v(kn)))
set gmlow = "$&gm_cmlow_us"
alter vkp dc = 0
alter vkn dc = 0
ac lin 1 1e5 1e5
let gm_cmmid_us = 1e6*real(i(vkd)/(v(kp) - v(kn)))
set gmmid = "$&gm_cmmid_us"
alter vkp dc = 0.025
alter vkn dc = 0.025
ac lin 1 1e5 1e5
let gm_cmhigh_us = 1e6*real(i(vkd)/(v(kp) - v(kn)))
alter vkp dc = 0
alter vkn dc = 0
alter vkp ac = 0
alter vkn ac = 0
let gm_cmlow_us = $gmlow
let gm_cmmid_us = $gmmid
print gm_cmlow_us gm_cmmid_us gm_cmhigh_us
alter vyp ac = 0.5
alter vyn ac = -0.5

* output noise current density at 10 kHz and 20 MHz
noise v(no2) vyp lin 2 1e4 2e7
setplot previous
let sn_10k = onoise_spectrum[0]^2
let sn_20m = onoise_spectrum[1]^2
print sn_10k sn_20m

* Common-mode current per wire at 4 MHz, sourced by the outputs, and the free OTA's output
* common mode, each as its part in phase with the AC part of vid^2, which is -cos(2 w t) for a
* sine input, and its part in phase with sin(2 w t); one settling period first
tran 2n 1.5u 0.5u
linearize
let npts = length(time)
let wt = unitvec(npts)
let wt[0] = 0.5
let wt[npts-1] = 0.5
let icm = (i(vhp) + i(vhn))/2
let icm2_ua = -2e6*mean(icm*cos(2*pi*4e6*time)*wt)
let icm2q_ua = 2e6*mean(icm*sin(2*pi*4e6*time)*wt)
let vfree = (v(ofp) + v(ofn))/2 - v(vcm)
let vcm2_mv = -2e3*mean(vfree*cos(2*pi*4e6*time)*wt)
let vcm2q_mv = 2e3*mean(vfree*sin(2*pi*4e6*time)*wt)
print icm2_ua icm2q_ua vcm2_mv vcm2q_mv

* Differential current at the tone and at three times it, sine and cosine parts
let imix = i(vmd)
let mix1s_na = 2e9*mean(imix*sin(2*pi*2e6*time)*wt)
let mix1c_na = 2e9*mean(imix*cos(2*pi*2e6*time)*wt)
let mix3s_na = 2e9*mean(imix*sin(2*pi*6e6*time)*wt)
let mix3c_na = 2e9*mean(imix*cos(2*pi*6e6*time)*wt)
print mix1s_na mix1c_na mix3s_na mix3c_na
.endc
.end
