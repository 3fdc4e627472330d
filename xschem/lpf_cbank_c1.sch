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
C {sg13g2_pr/sg13_lv_nmos.sym} -550 -450 0 0 {name=MB0N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -480 0 1 {name=l22 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} -530 -420 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -570 -450 0 0 {name=l24 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -530 -450 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -550 0 0 {name=MB0P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -550 -250 0 0 {name=MB1N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -280 0 1 {name=l42 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} -530 -220 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -570 -250 0 0 {name=l44 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} -530 -250 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -350 0 0 {name=MB1P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -550 -50 0 0 {name=MB2N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -80 0 1 {name=l62 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} -530 -20 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -570 -50 0 0 {name=l64 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} -530 -50 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -150 0 0 {name=MB2P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -550 150 0 0 {name=MB3N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -530 120 0 1 {name=l82 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} -530 180 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -570 150 0 0 {name=l84 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} -530 150 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 50 0 0 {name=MB3P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -530 80 0 1 {name=l87 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} -530 20 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -570 50 0 0 {name=l89 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} -530 50 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {No fixed part} -200 -700 0 0 0.4 0.4 {}
T {The OTAs and common-mode capacitors on n1 bring more than C1 needs at code 0000.} -200 -660 0 0 0.25 0.25 {}
T {n3 takes the difference from the balance pair in lpf_core.} -200 -635 0 0 0.25 0.25 {}
T {Bank, 0.333 pF unit MIMs, top plate on the wire} 100 -700 0 0 0.4 0.4 {}
T {Each bit side has its own switch with source on vss, so the gate sees} 100 -660 0 0 0.25 0.25 {}
T {the full supply. Switch w = 2.5 um per unit MIM: R C of each wire is 0.43 deg} 100 -635 0 0 0.25 0.25 {}
T {at 10 MHz at ss. Off, the drain leaves under 1 pct of the bit.} 100 -610 0 0 0.25 0.25 {}
T {bit 0 p} 40 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -450 0 0 {name=C0P1 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l106 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 100 -420 0 1 {name=l107 sig_type=std_logic lab=d0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -370 0 0 {name=MS0P l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 250 -400 0 1 {name=l109 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 250 -340 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 -370 0 0 {name=l111 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 250 -370 0 1 {name=l112 sig_type=std_logic lab=vss}
T {2.5 um, 1 x 2.5 um} 290 -390 0 0 0.25 0.25 {}
C {devices/capa.sym} 430 -370 0 0 {name=CW0P m=1 value=5f}
C {devices/lab_pin.sym} 430 -400 0 1 {name=l115 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 430 -340 0 1 {name=l116 sig_type=std_logic lab=vss}
T {wire estimate} 450 -390 0 0 0.25 0.25 {}
T {bit 0 n} 40 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -230 0 0 {name=C0N1 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l120 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l121 sig_type=std_logic lab=d0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -150 0 0 {name=MS0N l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 250 -180 0 1 {name=l123 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 250 -120 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 -150 0 0 {name=l125 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 250 -150 0 1 {name=l126 sig_type=std_logic lab=vss}
T {2.5 um, 1 x 2.5 um} 290 -170 0 0 0.25 0.25 {}
C {devices/capa.sym} 430 -150 0 0 {name=CW0N m=1 value=5f}
C {devices/lab_pin.sym} 430 -180 0 1 {name=l129 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 430 -120 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire estimate} 450 -170 0 0 0.25 0.25 {}
T {bit 1 p} 40 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -10 0 0 {name=C1P1 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l134 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 100 20 0 1 {name=l135 sig_type=std_logic lab=d1p}
C {sg13g2_pr/cap_cmim.sym} 170 -10 0 0 {name=C1P2 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 -40 0 1 {name=l137 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 170 20 0 1 {name=l138 sig_type=std_logic lab=d1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 70 0 0 {name=MS1P l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 40 0 1 {name=l140 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 320 100 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 70 0 0 {name=l142 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 320 70 0 1 {name=l143 sig_type=std_logic lab=vss}
T {5 um, 2 x 2.5 um} 360 50 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 70 0 0 {name=CW1P m=1 value=5f}
C {devices/lab_pin.sym} 500 40 0 1 {name=l146 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 500 100 0 1 {name=l147 sig_type=std_logic lab=vss}
T {wire estimate} 520 50 0 0 0.25 0.25 {}
T {bit 1 n} 40 130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 210 0 0 {name=C1N1 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 180 0 1 {name=l151 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 100 240 0 1 {name=l152 sig_type=std_logic lab=d1n}
C {sg13g2_pr/cap_cmim.sym} 170 210 0 0 {name=C1N2 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 180 0 1 {name=l154 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 170 240 0 1 {name=l155 sig_type=std_logic lab=d1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 290 0 0 {name=MS1N l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 260 0 1 {name=l157 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 320 320 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 290 0 0 {name=l159 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 320 290 0 1 {name=l160 sig_type=std_logic lab=vss}
T {5 um, 2 x 2.5 um} 360 270 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 290 0 0 {name=CW1N m=1 value=5f}
C {devices/lab_pin.sym} 500 260 0 1 {name=l163 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 500 320 0 1 {name=l164 sig_type=std_logic lab=vss}
T {wire estimate} 520 270 0 0 0.25 0.25 {}
T {bit 2 p} 40 350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 430 0 0 {name=C2P1 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 400 0 1 {name=l168 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 100 460 0 1 {name=l169 sig_type=std_logic lab=d2p}
C {sg13g2_pr/cap_cmim.sym} 170 430 0 0 {name=C2P2 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 400 0 1 {name=l171 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 170 460 0 1 {name=l172 sig_type=std_logic lab=d2p}
C {sg13g2_pr/cap_cmim.sym} 240 430 0 0 {name=C2P3 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 400 0 1 {name=l174 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 240 460 0 1 {name=l175 sig_type=std_logic lab=d2p}
C {sg13g2_pr/cap_cmim.sym} 310 430 0 0 {name=C2P4 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 310 400 0 1 {name=l177 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 310 460 0 1 {name=l178 sig_type=std_logic lab=d2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 510 0 0 {name=MS2P l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 480 0 1 {name=l180 sig_type=std_logic lab=d2p}
C {devices/lab_pin.sym} 460 540 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 510 0 0 {name=l182 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 460 510 0 1 {name=l183 sig_type=std_logic lab=vss}
T {10 um, 4 x 2.5 um} 500 490 0 0 0.25 0.25 {}
C {devices/capa.sym} 640 510 0 0 {name=CW2P m=1 value=5f}
C {devices/lab_pin.sym} 640 480 0 1 {name=l186 sig_type=std_logic lab=d2p}
C {devices/lab_pin.sym} 640 540 0 1 {name=l187 sig_type=std_logic lab=vss}
T {wire estimate} 660 490 0 0 0.25 0.25 {}
T {bit 2 n} 40 570 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 650 0 0 {name=C2N1 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 620 0 1 {name=l191 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 100 680 0 1 {name=l192 sig_type=std_logic lab=d2n}
C {sg13g2_pr/cap_cmim.sym} 170 650 0 0 {name=C2N2 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 620 0 1 {name=l194 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 170 680 0 1 {name=l195 sig_type=std_logic lab=d2n}
C {sg13g2_pr/cap_cmim.sym} 240 650 0 0 {name=C2N3 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 620 0 1 {name=l197 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 240 680 0 1 {name=l198 sig_type=std_logic lab=d2n}
C {sg13g2_pr/cap_cmim.sym} 310 650 0 0 {name=C2N4 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 310 620 0 1 {name=l200 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 310 680 0 1 {name=l201 sig_type=std_logic lab=d2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 730 0 0 {name=MS2N l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 700 0 1 {name=l203 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 460 760 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 730 0 0 {name=l205 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 460 730 0 1 {name=l206 sig_type=std_logic lab=vss}
T {10 um, 4 x 2.5 um} 500 710 0 0 0.25 0.25 {}
C {devices/capa.sym} 640 730 0 0 {name=CW2N m=1 value=5f}
C {devices/lab_pin.sym} 640 700 0 1 {name=l209 sig_type=std_logic lab=d2n}
C {devices/lab_pin.sym} 640 760 0 1 {name=l210 sig_type=std_logic lab=vss}
T {wire estimate} 660 710 0 0 0.25 0.25 {}
T {bit 3 p} 40 790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 870 0 0 {name=C3P1 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 840 0 1 {name=l214 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 100 900 0 1 {name=l215 sig_type=std_logic lab=d3p}
C {sg13g2_pr/cap_cmim.sym} 170 870 0 0 {name=C3P2 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 840 0 1 {name=l217 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 170 900 0 1 {name=l218 sig_type=std_logic lab=d3p}
C {sg13g2_pr/cap_cmim.sym} 240 870 0 0 {name=C3P3 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 840 0 1 {name=l220 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 240 900 0 1 {name=l221 sig_type=std_logic lab=d3p}
C {sg13g2_pr/cap_cmim.sym} 310 870 0 0 {name=C3P4 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 310 840 0 1 {name=l223 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 310 900 0 1 {name=l224 sig_type=std_logic lab=d3p}
C {sg13g2_pr/cap_cmim.sym} 380 870 0 0 {name=C3P5 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 840 0 1 {name=l226 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 380 900 0 1 {name=l227 sig_type=std_logic lab=d3p}
C {sg13g2_pr/cap_cmim.sym} 450 870 0 0 {name=C3P6 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 840 0 1 {name=l229 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 450 900 0 1 {name=l230 sig_type=std_logic lab=d3p}
C {sg13g2_pr/cap_cmim.sym} 520 870 0 0 {name=C3P7 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 840 0 1 {name=l232 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 520 900 0 1 {name=l233 sig_type=std_logic lab=d3p}
C {sg13g2_pr/cap_cmim.sym} 590 870 0 0 {name=C3P8 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 840 0 1 {name=l235 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 590 900 0 1 {name=l236 sig_type=std_logic lab=d3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 950 0 0 {name=MS3P l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 920 0 1 {name=l238 sig_type=std_logic lab=d3p}
C {devices/lab_pin.sym} 740 980 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 950 0 0 {name=l240 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 740 950 0 1 {name=l241 sig_type=std_logic lab=vss}
T {20 um, 8 x 2.5 um} 780 930 0 0 0.25 0.25 {}
C {devices/capa.sym} 920 950 0 0 {name=CW3P m=1 value=5f}
C {devices/lab_pin.sym} 920 920 0 1 {name=l244 sig_type=std_logic lab=d3p}
C {devices/lab_pin.sym} 920 980 0 1 {name=l245 sig_type=std_logic lab=vss}
T {wire estimate} 940 930 0 0 0.25 0.25 {}
T {bit 3 n} 40 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 1090 0 0 {name=C3N1 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1060 0 1 {name=l249 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 100 1120 0 1 {name=l250 sig_type=std_logic lab=d3n}
C {sg13g2_pr/cap_cmim.sym} 170 1090 0 0 {name=C3N2 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 1060 0 1 {name=l252 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 170 1120 0 1 {name=l253 sig_type=std_logic lab=d3n}
C {sg13g2_pr/cap_cmim.sym} 240 1090 0 0 {name=C3N3 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 1060 0 1 {name=l255 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 240 1120 0 1 {name=l256 sig_type=std_logic lab=d3n}
C {sg13g2_pr/cap_cmim.sym} 310 1090 0 0 {name=C3N4 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 310 1060 0 1 {name=l258 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 310 1120 0 1 {name=l259 sig_type=std_logic lab=d3n}
C {sg13g2_pr/cap_cmim.sym} 380 1090 0 0 {name=C3N5 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 1060 0 1 {name=l261 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l262 sig_type=std_logic lab=d3n}
C {sg13g2_pr/cap_cmim.sym} 450 1090 0 0 {name=C3N6 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 1060 0 1 {name=l264 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 450 1120 0 1 {name=l265 sig_type=std_logic lab=d3n}
C {sg13g2_pr/cap_cmim.sym} 520 1090 0 0 {name=C3N7 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1060 0 1 {name=l267 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l268 sig_type=std_logic lab=d3n}
C {sg13g2_pr/cap_cmim.sym} 590 1090 0 0 {name=C3N8 model=cap_cmim w=14.84e-6 l=14.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 590 1060 0 1 {name=l270 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 590 1120 0 1 {name=l271 sig_type=std_logic lab=d3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1170 0 0 {name=MS3N l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1140 0 1 {name=l273 sig_type=std_logic lab=d3n}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l274 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l275 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l276 sig_type=std_logic lab=vss}
T {20 um, 8 x 2.5 um} 780 1150 0 0 0.25 0.25 {}
C {devices/capa.sym} 920 1170 0 0 {name=CW3N m=1 value=5f}
C {devices/lab_pin.sym} 920 1140 0 1 {name=l279 sig_type=std_logic lab=d3n}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l280 sig_type=std_logic lab=vss}
T {wire estimate} 940 1150 0 0 0.25 0.25 {}
