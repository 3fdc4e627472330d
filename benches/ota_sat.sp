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

* one OTA, inputs held by vigp and vign, outputs by vogp and vogn
vddg vddg 0 {vdd}
vmib ib1 ibg 0
vigp gip vcmo 0
vign gin vcmo 0
vogp gop vcmo 0
vogn gon vcmo 0
xg gip gin gop gon vcm ibg cmg cmg vddg vddg vss lpf_ota

* the other seven bias outputs into OTAs with their outputs free
xq2 vcmo vcmo q2p q2n vcm ib2 c2 c2 vdd vdd vss lpf_ota
xq3 vcmo vcmo q3p q3n vcm ib3 c3 c3 vdd vdd vss lpf_ota
xq4 vcmo vcmo q4p q4n vcm ib4 c4 c4 vdd vdd vss lpf_ota
xq5 vcmo vcmo q5p q5n vcm ib5 c5 c5 vdd vdd vss lpf_ota
xq6 vcmo vcmo q6p q6n vcm ib6 c6 c6 vdd vdd vss lpf_ota
xq7 vcmo vcmo q7p q7n vcm ib7 c7 c7 vdd vdd vss lpf_ota
xq8 vcmo vcmo q8p q8n vcm ib8 c8 c8 vdd vdd vss lpf_ota

.control

* saturation margin |vds| - |vdsat| of every MOS of xg with 100 mV of swing per wire, both signs,
* first on the outputs with the inputs at vcm, then on the inputs with the outputs at vcm
* MPR1 works in triode by design and is left out
set nmos = ( xmb0 xmb1 xmb1c xmb2 xmnk xmqa xmqd xmqb xmqc xmsn xmsp xmncp xmncn xmgp xmgn xmkp xmkn xmmp xmmn xmet xme1 xme2 xmd )
set pmos = ( xmpb xmpr2 xmp2 xmp2c xmfn xmfp xmsrp xmsrn xmcp xmcn xmbgp xmbgn xmla xmlb xmxa xmxb xmo )
foreach side o i
  set worst = 1
  set worstdev = none
  foreach vhigh 0.1 -0.1
    let vlow = -$vhigh
    alter v{$side}gp dc = $vhigh
    alter v{$side}gn dc = $&vlow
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
    alter v{$side}gp dc = 0
    alter v{$side}gn dc = 0
  end
  echo "worst device with swing on the v{$side}g pair: $worstdev"
  set worst_$side = "$worst"
end

* operating point at rest
op
let sat_margin_mv = 1e3*$worst_o
let sat_in_margin_mv = 1e3*$worst_i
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
print sat_margin_mv sat_in_margin_mv vcm_v sn_v xn_v fn_v iq_ua if_ua ifold_ua isink_ua ishare_pct ibias_ua cmo_v
.endc
.end
