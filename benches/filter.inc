* Filter in its test fixture
.include $ROOT/netlist/lpf_top.spice
.include $ROOT/benches/fixture.inc

* Next-stage load, 0.5 pF per output
xclp outp 0 cap_cmim w=18.2u l=18.2u m=1
xcln outn 0 cap_cmim w=18.2u l=18.2u m=1

xdut vdd 0 inp inn outp outn vcm en t3 t2 t1 t0 lpf_top
