* Area test netlist
.subckt leaf a b vss
XM1 a b vss vss sg13_lv_nmos w={2*wx} l=1u ng=2 m=1
XC1 a b cap_cmim w=10e-6 l=10e-6 m=1
XR1 a b vss rppd w=1e-6 l=10e-6 m=1 b=0
CW1 a vss 2f
.param wx=1u
.ends
.subckt top a b vss
x1 a b vss leaf
x2 b a vss leaf
XCT a b cap_cmim w=3.8e-6 l=3.8e-6 m=1
.ends
