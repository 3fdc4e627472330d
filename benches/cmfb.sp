* Common-mode loop stability
.include $ROOT/netlist/lpf_core.spice
.include $ROOT/benches/fixture.inc

vdd vdd 0 dc {vdd}
vens ens 0 dc {vdd}
vip sip vcm dc 0
vin sin vcm dc 0

* Next-stage load, switched in by a bench resistor
rloadp outp loadp 1m
rloadn outn loadn 1m
xclp loadp 0 cap_cmim w=18.2u l=18.2u m=1
xcln loadn 0 cap_cmim w=18.2u l=18.2u m=1

* Core inside a wrapper, so that its nets carry the filter's names and take its operating point guess
.subckt lpf_probe vdd vss inp inn outp outn vcm en t3 t2 t1 t0 cmo1 cmi1 cmol cmil cmo3 cmi3
xcore vdd vss inp inn outp outn vcm en t3 t2 t1 t0 cmo1 cmi1 cmol cmil cmo3 cmi3 lpf_core
.ends lpf_probe
xdut vdd 0 inp inn outp outn vcm en t3 t2 t1 t0 cmo1 cmi1 cmol cmil cmo3 cmi3 lpf_probe
.include $ROOT/benches/nodeset_core.inc
.nodeset v(vcm)=0.5799 v(inp)=0.5799 v(inn)=0.5799 v(outp)=0.5772 v(outn)=0.5772
.nodeset v(loadp)=0.5772 v(loadn)=0.5772 v(en)=1.08 v(t3)=1.08 v(t2)=0 v(t1)=0 v(t0)=0
.nodeset v(cmo1)=0.3226 v(cmi1)=0.3226 v(cmol)=0.3226 v(cmil)=0.3226 v(cmo3)=0.3226 v(cmi3)=0.3226

* Loop probes: a voltage source from cmo to cmi and a current into cmo on every node
vz1 cmi1 cmo1 dc 0 ac 0
iz1 0 cmo1 dc 0 ac 0
vzl cmil cmol dc 0 ac 0
izl 0 cmol dc 0 ac 0
vz3 cmi3 cmo3 dc 0 ac 0
iz3 0 cmo3 dc 0 ac 0

.control
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
set wr_singlescale

* Break one node at a time, at both ends of the trim range, with and without the load
foreach node 1 l 3
  foreach code 0 15
    foreach load 0 1
      let level = $vhigh * $code / 15
      alter vt3 dc = $&level
      alter vt2 dc = $&level
      alter vt1 dc = $&level
      alter vt0 dc = $&level
      let rload = 1e-3 + (1 - $load) * 1e12
      alter rloadp = $&rload
      alter rloadn = $&rload

      alter vz$node ac = 1
      alter iz$node ac = 0
      ac dec 20 10k 5g
      wrdata cmfb_n{$node}_c{$code}_l{$load}_v.txt v(cmo$node) v(cmi$node)

      alter vz$node ac = 0
      alter iz$node ac = 1
      ac dec 20 10k 5g
      let into_cmi = -i(vz$node)
      wrdata cmfb_n{$node}_c{$code}_l{$load}_i.txt into_cmi
      alter iz$node ac = 0
    end
  end
end
.endc
.end
