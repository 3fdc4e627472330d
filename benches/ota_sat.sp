lpf_ota saturation margins, schematic only
.include build/netlist/lpf_ota.spice
.include build/netlist/lpf_bias.spice

.options method=gear reltol=1e-4

* supplies and the bias cell, en high through 1 kOhm
vss vss 0 0
vdd vdd 0 {vdd}
vens ens 0 dc {vdd}
xren ens en vss rppd w=1u l=3.62u m=1 b=0
xbias en vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lpf_bias

* copy of vcm for the inputs and the output holds
evcm vcmo 0 vcm 0 1

* one OTA, inputs at vcm, outputs held by vogp and vogn
vddg vddg 0 {vdd}
vmib ib1 ibg 0
vogp gop vcmo 0
vogn gon vcmo 0
xg vcmo vcmo gop gon vcm ibg cmg cmg vddg vss lpf_ota

* the other seven bias outputs into OTAs with their outputs free
xq2 vcmo vcmo q2p q2n vcm ib2 c2 c2 vdd vss lpf_ota
xq3 vcmo vcmo q3p q3n vcm ib3 c3 c3 vdd vss lpf_ota
xq4 vcmo vcmo q4p q4n vcm ib4 c4 c4 vdd vss lpf_ota
xq5 vcmo vcmo q5p q5n vcm ib5 c5 c5 vdd vss lpf_ota
xq6 vcmo vcmo q6p q6n vcm ib6 c6 c6 vdd vss lpf_ota
xq7 vcmo vcmo q7p q7n vcm ib7 c7 c7 vdd vss lpf_ota
xq8 vcmo vcmo q8p q8n vcm ib8 c8 c8 vdd vss lpf_ota

.control

* saturation margin |vds| - |vdsat| of every MOS of xg, outputs 100 mV either side of vcm, both signs
* MPR1 works in triode by design and is left out
set nmos = ( xmb0 xmb1 xmb2 xmnk xmqa xmqd xmqb xmqc xmsn xmsp xmncp xmncn xmgp xmgn xmkp xmkn xmmp xmmn xmet xme1 xme2 xmd )
set pmos = ( xmpb xmpr2 xmp2 xmfn xmfp xmsrp xmsrn xmcp xmcn xmbgp xmbgn xmla xmlb xmo )
set worst = 1
set worstdev = none
foreach vhigh 0.1 -0.1
  let vlow = -$vhigh
  alter vogp dc = $vhigh
  alter vogn dc = $&vlow
  op
  foreach dev $nmos
    let margin = abs(@n.xg.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.xg.{$dev}.nsg13_lv_nmos[vdss])
    if margin < $worst
      set worst = "$&margin"
      set worstdev = $dev
    end
  end
  foreach dev $pmos
    let margin = abs(@n.xg.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xg.{$dev}.nsg13_lv_pmos[vdss])
    if margin < $worst
      set worst = "$&margin"
      set worstdev = $dev
    end
  end
end
echo "worst device: $worstdev"
alter vogp dc = 0
alter vogn dc = 0

* operating point at rest
op
let sat_margin_mv = 1e3*$worst
let vcm_v = v(vcm)
let sn_v = v(xg.sn)
let xn_v = v(xg.xn)
let fn_v = v(xg.fn)
let iq_ua = @n.xg.xmqa.nsg13_lv_nmos[ids]*1e6
let if_ua = @n.xg.xmqd.nsg13_lv_nmos[ids]*1e6
let ifold_ua = abs(@n.xg.xmsrn.nsg13_lv_pmos[ids])*1e6
let isink_ua = (@n.xg.xmkp.nsg13_lv_nmos[ids] + @n.xg.xmmp.nsg13_lv_nmos[ids])*1e6
let ishare_pct = 100*@n.xg.xmmp.nsg13_lv_nmos[ids]/(@n.xg.xmkp.nsg13_lv_nmos[ids] + @n.xg.xmmp.nsg13_lv_nmos[ids])
let ibias_ua = i(vmib)*1e6
let cmo_v = v(cmg)
print sat_margin_mv vcm_v sn_v xn_v fn_v iq_ua if_ua ifold_ua isink_ua ishare_pct ibias_ua cmo_v
.endc
.end
