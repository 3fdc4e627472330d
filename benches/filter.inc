* Filter in its test fixture
.include $ROOT/netlist/lpf_top.spice
.include $ROOT/benches/fixture.inc

* Next-stage load per output, 0.5 pF unless a row sets load_pf (0 leaves it off)
.param load_pf=0.5
.if (load_pf > 0)
xclp outp 0 cap_cmim w={18.2u*sqrt(load_pf/0.5)} l={18.2u*sqrt(load_pf/0.5)} m=1
xcln outn 0 cap_cmim w={18.2u*sqrt(load_pf/0.5)} l={18.2u*sqrt(load_pf/0.5)} m=1
.endif

xdut vdd 0 inp inn outp outn vcm en t3 t2 t1 t0 lpf_top
