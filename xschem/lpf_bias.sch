v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MI1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 430 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {en inverter} 60 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MI1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MI2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l9 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MI2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M3
l=2u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {three quarters of the reference current, Vsd = vdd - Vgs(M1)} 760 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M4
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M1
l=1u
w=\{wref\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 0 1 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {reference, W sets density, gm R about 0.95} 760 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M2
l=1u
w=\{4*wref\}
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l29 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l31 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {4 x reference, K = 4, drain held near nb by MC2} 1060 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M5
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l501 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l502 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l503 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l504 sig_type=std_logic lab=vdd}
T {last quarter of the reference current, through MCR} 760 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MCR
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 170 0 1 {name=l505 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 680 200 0 0 {name=l506 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 720 230 0 1 {name=l507 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 200 0 1 {name=l508 sig_type=std_logic lab=vss}
T {cascode gate one Vgs above nb, MC2's density} 760 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MC2
l=1u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l509 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l510 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l511 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l512 sig_type=std_logic lab=vss}
T {cascode, keeps M2's Vds off the supply} 1060 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MO1
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l35 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1:1 mirror, Vdsat under 0.23 V for compliance} 1460 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MO2
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l38 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l39 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MO3
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l43 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MO4
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l46 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l47 sig_type=std_logic lab=ib4}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MO5
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l50 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l51 sig_type=std_logic lab=ib5}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MO6
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l54 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l55 sig_type=std_logic lab=ib6}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MO7
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l59 sig_type=std_logic lab=ib7}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MO8
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l62 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l63 sig_type=std_logic lab=ib8}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=MR
l=2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l67 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {0.4 of the reference into the input stack replica, vcm 0.62 V at ss 1.08 V 105 C for the PMOS fold} 760 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MRA
l=2u
w=4.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l301 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l302 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l303 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l304 sig_type=std_logic lab=vss}
T {quad device copy, half size at half current} 1060 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=RRA
w=0.5e-6
l=1.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l305 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l306 sig_type=std_logic lab=rs}
T {degeneration copy, 2 R at half current} 1340 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MRD
l=2u
w=4.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l308 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l309 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l310 sig_type=std_logic lab=vss}
T {follower copy, carries as much as MRA} 1660 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 -300 0 0 {name=RRD
w=0.5e-6
l=1.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l311 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l312 sig_type=std_logic lab=rs}
T {degeneration copy} 1940 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1300 -100 0 0 {name=RRX
w=1e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l313 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l314 sig_type=std_logic lab=rq}
T {sets the shunt Vds, scales with the bias current as its Vds(sat) does} 1340 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MRS
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l315 sig_type=std_logic lab=rq}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l316 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l317 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l318 sig_type=std_logic lab=vss}
T {shunt copy at its density, in triode} 1660 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MEP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l78 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l79 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {hold core off while en is low} 60 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l81 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l82 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MEV
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l86 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MSE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l90 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l91 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {start-up enable} 60 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSQ
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 1 {name=l93 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l94 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l95 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {weak pull-up, gate on vcm so it fades after start} 60 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSP
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MSN
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l101 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l102 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {pulls su low once nb is up} 60 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MSD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l105 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l106 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MS
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 0 1 {name=l109 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l110 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l111 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l112 sig_type=std_logic lab=vss}
T {injects pb into nb while the core is off} 660 980 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R1
w=1u
l=\{lres\}
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l113 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l114 sig_type=std_logic lab=vss}
T {gm of M1 about 1/R, 4.4 kOhm} 1340 580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=C1
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l115 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l116 sig_type=std_logic lab=vss}
T {1.9 pF decoupling} 1340 -220 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 1400 400 0 0 {name=sizes only_toplevel=false value=".param wref=4u lres=16.75u"}
T {reference width and core resistor length} 1400 370 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -340 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=ib1}
C {devices/opin.sym} -400 -220 0 0 {name=p4 lab=ib2}
C {devices/opin.sym} -400 -160 0 0 {name=p5 lab=ib3}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=ib4}
C {devices/opin.sym} -400 -40 0 0 {name=p7 lab=ib5}
C {devices/opin.sym} -400 20 0 0 {name=p8 lab=ib6}
C {devices/opin.sym} -400 80 0 0 {name=p9 lab=ib7}
C {devices/opin.sym} -400 140 0 0 {name=p10 lab=ib8}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 260 0 0 {name=p12 lab=vss}
