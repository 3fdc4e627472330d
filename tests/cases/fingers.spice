* two-finger mirror and a lone device, as Magic writes them
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=0.5u pre_layout=0
X2 b a vss vss sg13_lv_nmos ad=5p pd=12u as=6p ps=14u w=2u l=0.5u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=7p pd=16u as=8p ps=18u w=4u l=0.5u pre_layout=0
X4 a b vss rppd l=10u w=0.5u
C0 a vss 1.5e-15
.ends
