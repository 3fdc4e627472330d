v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -600 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -1000 -560 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -1000 -520 0 0 {name=p3 lab=t3}
C {devices/ipin.sym} -1000 -480 0 0 {name=p4 lab=t2}
C {devices/ipin.sym} -1000 -440 0 0 {name=p5 lab=t1}
C {devices/ipin.sym} -1000 -400 0 0 {name=p6 lab=t0}
C {devices/iopin.sym} -1000 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1000 -320 0 0 {name=p8 lab=vss}
T {Pin buffers} -900 -700 0 0 0.4 0.4 {}
T {Two inverters restore the edges of the long trim wires} -900 -660 0 0 0.25 0.25 {}
T {before they reach the switch gates.} -900 -635 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -450 0 0 {name=MB0N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -480 0 1 {name=l12 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -780 -420 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -820 -450 0 0 {name=l14 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -780 -450 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -550 0 0 {name=MB0P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -520 0 1 {name=l17 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -780 -580 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 -550 0 0 {name=l19 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -780 -550 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 -450 0 0 {name=MB0N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -480 0 1 {name=l22 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -530 -420 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -570 -450 0 0 {name=l24 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -530 -450 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -550 0 0 {name=MB0P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -520 0 1 {name=l27 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -530 -580 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -570 -550 0 0 {name=l29 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -530 -550 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -250 0 0 {name=MB1N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -280 0 1 {name=l32 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -780 -220 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -820 -250 0 0 {name=l34 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -780 -250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -350 0 0 {name=MB1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -320 0 1 {name=l37 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -780 -380 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 -350 0 0 {name=l39 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -780 -350 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 -250 0 0 {name=MB1N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -280 0 1 {name=l42 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -530 -220 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -570 -250 0 0 {name=l44 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -530 -250 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -350 0 0 {name=MB1P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -320 0 1 {name=l47 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -530 -380 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -570 -350 0 0 {name=l49 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -530 -350 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -50 0 0 {name=MB2N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -80 0 1 {name=l52 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} -780 -20 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -820 -50 0 0 {name=l54 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -780 -50 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -150 0 0 {name=MB2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -120 0 1 {name=l57 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} -780 -180 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 -150 0 0 {name=l59 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -780 -150 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 -50 0 0 {name=MB2N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -80 0 1 {name=l62 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -530 -20 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -570 -50 0 0 {name=l64 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} -530 -50 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -150 0 0 {name=MB2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -120 0 1 {name=l67 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -530 -180 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -570 -150 0 0 {name=l69 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} -530 -150 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 150 0 0 {name=MB3N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 120 0 1 {name=l72 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} -780 180 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -820 150 0 0 {name=l74 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -780 150 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 50 0 0 {name=MB3P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 80 0 1 {name=l77 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} -780 20 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 50 0 0 {name=l79 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -780 50 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 150 0 0 {name=MB3N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -530 120 0 1 {name=l82 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} -530 180 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -570 150 0 0 {name=l84 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} -530 150 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 50 0 0 {name=MB3P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -530 80 0 1 {name=l87 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} -530 20 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -570 50 0 0 {name=l89 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} -530 50 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {Fixed part, 0.66 pF from p to n} -200 -700 0 0 0.4 0.4 {}
T {No OTA capacitance lies across C2, so this part alone sets its floor.} -200 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -150 -520 0 0 {name=CF1 model=cap_cmim w=14.85e-6 l=14.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -550 0 1 {name=l94 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -150 -490 0 1 {name=l95 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} -50 -520 0 0 {name=CF2 model=cap_cmim w=14.85e-6 l=14.85e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -50 -550 0 1 {name=l97 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -50 -490 0 1 {name=l98 sig_type=std_logic lab=p}
T {Series bank, 54.0 fF unit MIMs, top plate on the middle node} 100 -700 0 0 0.4 0.4 {}
T {Diode pull-downs bring both switch terminals back toward vss after the wires} 100 -660 0 0 0.25 0.25 {}
T {rise at start-up. They are 16 um long because their leakage at 0 V loads each wire hot (1.04 uS at ff, 105 C at 1 um).} 100 -635 0 0 0.25 0.25 {}
T {A gate-on resistive pull-down costs 1.5 uS to 5 uS per wire at 10 MHz through its gate capacitance.} 100 -610 0 0 0.25 0.25 {}
T {Switches sized for under 1 deg at ss while the terminals are still at 0.25 vdd.} 100 -585 0 0 0.25 0.25 {}
T {bit 0} 40 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -450 0 0 {name=C0P1 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l106 sig_type=std_logic lab=m0p}
C {devices/lab_pin.sym} 100 -420 0 1 {name=l107 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -430 0 0 {name=MD0P l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -460 0 1 {name=l109 sig_type=std_logic lab=m0p}
C {devices/lab_pin.sym} 270 -400 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 -430 0 0 {name=l111 sig_type=std_logic lab=m0p}
C {devices/lab_pin.sym} 270 -430 0 1 {name=l112 sig_type=std_logic lab=vss}
T {pull-down 0.15u/16u} 310 -460 0 0 0.25 0.25 {}
C {devices/capa.sym} 450 -430 0 0 {name=CW0P m=1 value=2f}
C {devices/lab_pin.sym} 450 -460 0 1 {name=l115 sig_type=std_logic lab=m0p}
C {devices/lab_pin.sym} 450 -400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {wire estimate} 470 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=C0N1 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -330 0 1 {name=l119 sig_type=std_logic lab=m0n}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l120 sig_type=std_logic lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -280 0 0 {name=MD0N l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -310 0 1 {name=l122 sig_type=std_logic lab=m0n}
C {devices/lab_pin.sym} 270 -250 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 -280 0 0 {name=l124 sig_type=std_logic lab=m0n}
C {devices/lab_pin.sym} 270 -280 0 1 {name=l125 sig_type=std_logic lab=vss}
T {pull-down 0.15u/16u} 310 -310 0 0 0.25 0.25 {}
C {devices/capa.sym} 450 -280 0 0 {name=CW0N m=1 value=2f}
C {devices/lab_pin.sym} 450 -310 0 1 {name=l128 sig_type=std_logic lab=m0n}
C {devices/lab_pin.sym} 450 -250 0 1 {name=l129 sig_type=std_logic lab=vss}
T {wire estimate} 470 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -350 0 0 {name=MS0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l132 sig_type=std_logic lab=m0p}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=l133 sig_type=std_logic lab=m0n}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l134 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l135 sig_type=std_logic lab=vss}
T {switch 0.6u} 1360 -380 0 0 0.25 0.25 {}
T {bit 1} 40 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -70 0 0 {name=C1P1 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l139 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l140 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 170 -70 0 0 {name=C1P2 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 -100 0 1 {name=l142 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 170 -40 0 1 {name=l143 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -50 0 0 {name=MD1P l=16u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -80 0 1 {name=l145 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 340 -20 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l147 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l148 sig_type=std_logic lab=vss}
T {pull-down 0.25u/16u} 380 -80 0 0 0.25 0.25 {}
C {devices/capa.sym} 520 -50 0 0 {name=CW1P m=1 value=2f}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l151 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire estimate} 540 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 80 0 0 {name=C1N1 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 50 0 1 {name=l155 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 100 110 0 1 {name=l156 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 170 80 0 0 {name=C1N2 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 50 0 1 {name=l158 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 170 110 0 1 {name=l159 sig_type=std_logic lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MD1N l=16u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 1 {name=l161 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 340 130 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 100 0 0 {name=l163 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 340 100 0 1 {name=l164 sig_type=std_logic lab=vss}
T {pull-down 0.25u/16u} 380 70 0 0 0.25 0.25 {}
C {devices/capa.sym} 520 100 0 0 {name=CW1N m=1 value=2f}
C {devices/lab_pin.sym} 520 70 0 1 {name=l167 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 520 130 0 1 {name=l168 sig_type=std_logic lab=vss}
T {wire estimate} 540 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 30 0 0 {name=MS1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l171 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l172 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l173 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l174 sig_type=std_logic lab=vss}
T {switch 1.2u} 1360 0 0 0 0.25 0.25 {}
T {bit 2} 40 230 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 310 0 0 {name=C2P1 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 280 0 1 {name=l178 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 100 340 0 1 {name=l179 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 170 310 0 0 {name=C2P2 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 280 0 1 {name=l181 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 170 340 0 1 {name=l182 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 240 310 0 0 {name=C2P3 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 280 0 1 {name=l184 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 240 340 0 1 {name=l185 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 310 310 0 0 {name=C2P4 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 310 280 0 1 {name=l187 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 310 340 0 1 {name=l188 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 330 0 0 {name=MD2P l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 1 {name=l190 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 480 360 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 330 0 0 {name=l192 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 480 330 0 1 {name=l193 sig_type=std_logic lab=vss}
T {pull-down 0.5u/16u} 520 300 0 0 0.25 0.25 {}
C {devices/capa.sym} 660 330 0 0 {name=CW2P m=1 value=2f}
C {devices/lab_pin.sym} 660 300 0 1 {name=l196 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 660 360 0 1 {name=l197 sig_type=std_logic lab=vss}
T {wire estimate} 680 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 460 0 0 {name=C2N1 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 430 0 1 {name=l200 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 100 490 0 1 {name=l201 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 170 460 0 0 {name=C2N2 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 430 0 1 {name=l203 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 170 490 0 1 {name=l204 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 240 460 0 0 {name=C2N3 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 430 0 1 {name=l206 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 240 490 0 1 {name=l207 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 310 460 0 0 {name=C2N4 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 310 430 0 1 {name=l209 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 310 490 0 1 {name=l210 sig_type=std_logic lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 480 0 0 {name=MD2N l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 1 {name=l212 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 480 510 0 1 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 480 0 0 {name=l214 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 480 480 0 1 {name=l215 sig_type=std_logic lab=vss}
T {pull-down 0.5u/16u} 520 450 0 0 0.25 0.25 {}
C {devices/capa.sym} 660 480 0 0 {name=CW2N m=1 value=2f}
C {devices/lab_pin.sym} 660 450 0 1 {name=l218 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 660 510 0 1 {name=l219 sig_type=std_logic lab=vss}
T {wire estimate} 680 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 410 0 0 {name=MS2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l222 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l223 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l224 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1320 410 0 1 {name=l225 sig_type=std_logic lab=vss}
T {switch 2.4u} 1360 380 0 0 0.25 0.25 {}
T {bit 3} 40 610 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 690 0 0 {name=C3P1 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 660 0 1 {name=l229 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 100 720 0 1 {name=l230 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 170 690 0 0 {name=C3P2 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 660 0 1 {name=l232 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 170 720 0 1 {name=l233 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 240 690 0 0 {name=C3P3 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 660 0 1 {name=l235 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 240 720 0 1 {name=l236 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 310 690 0 0 {name=C3P4 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 310 660 0 1 {name=l238 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 310 720 0 1 {name=l239 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 380 690 0 0 {name=C3P5 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 660 0 1 {name=l241 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 380 720 0 1 {name=l242 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 450 690 0 0 {name=C3P6 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 660 0 1 {name=l244 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 450 720 0 1 {name=l245 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 520 690 0 0 {name=C3P7 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 660 0 1 {name=l247 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 520 720 0 1 {name=l248 sig_type=std_logic lab=p}
C {sg13g2_pr/cap_cmim.sym} 590 690 0 0 {name=C3P8 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 660 0 1 {name=l250 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 590 720 0 1 {name=l251 sig_type=std_logic lab=p}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 710 0 0 {name=MD3P l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 680 0 1 {name=l253 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 760 740 0 1 {name=l254 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 710 0 0 {name=l255 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 760 710 0 1 {name=l256 sig_type=std_logic lab=vss}
T {pull-down 1u/16u} 800 680 0 0 0.25 0.25 {}
C {devices/capa.sym} 940 710 0 0 {name=CW3P m=1 value=2f}
C {devices/lab_pin.sym} 940 680 0 1 {name=l259 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 940 740 0 1 {name=l260 sig_type=std_logic lab=vss}
T {wire estimate} 960 680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 840 0 0 {name=C3N1 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 810 0 1 {name=l263 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 100 870 0 1 {name=l264 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 170 840 0 0 {name=C3N2 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 810 0 1 {name=l266 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 170 870 0 1 {name=l267 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 240 840 0 0 {name=C3N3 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 810 0 1 {name=l269 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 240 870 0 1 {name=l270 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 310 840 0 0 {name=C3N4 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 310 810 0 1 {name=l272 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 310 870 0 1 {name=l273 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 380 840 0 0 {name=C3N5 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 810 0 1 {name=l275 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 380 870 0 1 {name=l276 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 450 840 0 0 {name=C3N6 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 810 0 1 {name=l278 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 450 870 0 1 {name=l279 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 520 840 0 0 {name=C3N7 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 810 0 1 {name=l281 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 520 870 0 1 {name=l282 sig_type=std_logic lab=n}
C {sg13g2_pr/cap_cmim.sym} 590 840 0 0 {name=C3N8 model=cap_cmim w=5.95e-6 l=5.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 810 0 1 {name=l284 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 590 870 0 1 {name=l285 sig_type=std_logic lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 860 0 0 {name=MD3N l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 830 0 1 {name=l287 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 760 890 0 1 {name=l288 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 860 0 0 {name=l289 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 760 860 0 1 {name=l290 sig_type=std_logic lab=vss}
T {pull-down 1u/16u} 800 830 0 0 0.25 0.25 {}
C {devices/capa.sym} 940 860 0 0 {name=CW3N m=1 value=2f}
C {devices/lab_pin.sym} 940 830 0 1 {name=l293 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 940 890 0 1 {name=l294 sig_type=std_logic lab=vss}
T {wire estimate} 960 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 790 0 0 {name=MS3 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 760 0 1 {name=l297 sig_type=std_logic lab=m3p}
C {devices/lab_pin.sym} 1320 820 0 1 {name=l298 sig_type=std_logic lab=m3n}
C {devices/lab_pin.sym} 1280 790 0 0 {name=l299 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1320 790 0 1 {name=l300 sig_type=std_logic lab=vss}
T {switch 4.8u} 1360 760 0 0 0.25 0.25 {}
