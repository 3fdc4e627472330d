v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
N -400 0 -340 0 {lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
N -400 40 -340 40 {lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
N -400 80 -340 80 {lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
N -400 120 -340 120 {lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
N -400 160 -340 160 {lab=vcm}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
N -400 200 -340 200 {lab=ibias}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=cmo}
N -400 240 -340 240 {lab=cmo}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=cmi}
N -400 280 -340 280 {lab=cmi}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=en}
N -400 400 -340 400 {lab=en}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
N -400 320 -340 320 {lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
N -400 360 -340 360 {lab=vss}
T {lpf_ota unit OTA} -420 -260 0 0 0.6 0.6 {}
T {Ports} -420 -60 0 0 0.3 0.3 {}
T {Bias from ibias} -60 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0
l=4u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=ibias}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=ibias}
N -20 0 -60 0 {lab=ibias}
C {devices/lab_pin.sym} -60 0 2 1 {name=l2 sig_type=std_logic lab=ibias}
N 20 30 20 60 {lab=bsrc0}
C {devices/lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=bsrc0}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode, L=4u to hold mirror ratios} 70 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MB1
l=4u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 -30 340 -60 {lab=pbc}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l5 sig_type=std_logic lab=pbc}
N 300 0 260 0 {lab=ibias}
C {devices/lab_pin.sym} 260 0 2 1 {name=l6 sig_type=std_logic lab=ibias}
N 340 30 340 60 {lab=bsrc}
C {devices/lab_pin.sym} 340 60 0 0 {name=l7 sig_type=std_logic lab=bsrc}
N 340 0 380 0 {lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {64u, 1:1 with MB0 now that MB1C holds its drain low} 390 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPB
l=1u
w=48u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 660 30 660 60 {lab=pb}
C {devices/lab_pin.sym} 660 60 0 0 {name=l9 sig_type=std_logic lab=pb}
N 620 0 580 0 {lab=pb}
C {devices/lab_pin.sym} 580 0 2 1 {name=l10 sig_type=std_logic lab=pb}
N 660 -30 660 -60 {lab=vdd}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 660 0 700 0 {lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS unit, 20 uA on 48u/1u for a low Vsd(sat)} 710 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MB2
l=4u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 -30 980 -60 {lab=vbpc}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l13 sig_type=std_logic lab=vbpc}
N 940 0 900 0 {lab=ibias}
C {devices/lab_pin.sym} 900 0 2 1 {name=l14 sig_type=std_logic lab=ibias}
N 980 30 980 60 {lab=bsrc}
C {devices/lab_pin.sym} 980 60 0 0 {name=l15 sig_type=std_logic lab=bsrc}
N 980 0 1020 0 {lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wide-swing cascode bias leg} 1030 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPR1
l=1u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 30 1300 60 {lab=vr}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l17 sig_type=std_logic lab=vr}
N 1260 0 1220 0 {lab=vbpc}
C {devices/lab_pin.sym} 1220 0 2 1 {name=l18 sig_type=std_logic lab=vbpc}
N 1300 -30 1300 -60 {lab=vdd}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1300 0 1340 0 {lab=vdd}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {triode by design, sets Vsd of MSRP near its edge} 1350 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPR2
l=0.45u
w=42u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 30 1620 60 {lab=vbpc}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l21 sig_type=std_logic lab=vbpc}
N 1580 0 1540 0 {lab=vbpc}
C {devices/lab_pin.sym} 1540 0 2 1 {name=l22 sig_type=std_logic lab=vbpc}
N 1620 -30 1620 -60 {lab=vr}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l23 sig_type=std_logic lab=vr}
N 1620 0 1660 0 {lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {MCP density at 20 uA, so fp tracks vr} 1670 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP2
l=1u
w=48u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 250 20 280 {lab=nkc}
C {devices/lab_pin.sym} 20 280 0 0 {name=l25 sig_type=std_logic lab=nkc}
N -20 220 -60 220 {lab=pb}
C {devices/lab_pin.sym} -60 220 2 1 {name=l26 sig_type=std_logic lab=pb}
N 20 190 20 160 {lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 20 220 60 220 {lab=vdd}
C {devices/lab_pin.sym} 60 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {unit, 20 uA for the fixed sinks} 70 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=MNK
l=2u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 190 340 160 {lab=nk}
C {devices/lab_pin.sym} 340 160 0 0 {name=l29 sig_type=std_logic lab=nk}
N 300 220 260 220 {lab=nk}
C {devices/lab_pin.sym} 260 220 2 1 {name=l30 sig_type=std_logic lab=nk}
N 340 250 340 280 {lab=ksrc}
C {devices/lab_pin.sym} 340 280 0 0 {name=l31 sig_type=std_logic lab=ksrc}
N 340 220 380 220 {lab=vss}
C {devices/lab_pin.sym} 380 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {diode for MKP, MKN} 390 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MB1C
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1940 -30 1940 -60 {lab=pb}
C {devices/lab_pin.sym} 1940 -60 0 0 {name=l221 sig_type=std_logic lab=pb}
N 1900 0 1860 0 {lab=vcm}
C {devices/lab_pin.sym} 1860 0 2 1 {name=l222 sig_type=std_logic lab=vcm}
N 1940 30 1940 60 {lab=pbc}
C {devices/lab_pin.sym} 1940 60 0 0 {name=l223 sig_type=std_logic lab=pbc}
N 1940 0 1980 0 {lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l224 sig_type=std_logic lab=vss}
T {cascode on vcm, MB1 drain at the MB0 level at any vdd} 1990 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=MP2C
l=0.45u
w=36u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 660 190 660 160 {lab=nkc}
C {devices/lab_pin.sym} 660 160 0 0 {name=l225 sig_type=std_logic lab=nkc}
N 620 220 580 220 {lab=vbpc}
C {devices/lab_pin.sym} 580 220 2 1 {name=l226 sig_type=std_logic lab=vbpc}
N 660 250 660 280 {lab=nk}
C {devices/lab_pin.sym} 660 280 0 0 {name=l227 sig_type=std_logic lab=nk}
N 660 220 700 220 {lab=vdd}
C {devices/lab_pin.sym} 700 220 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {MCP density, MP2 sees the Vsd of MSRP, so the sinks track the fold} 710 240 0 0 0.2 0.2 {}
T {Cross-coupled quad} -60 480 0 0 0.4 0.4 {}
T {Linear cross-coupled quad as in 'A reconfigurable analog baseband circuit for WLAN, WCDMA, and Bluetooth', section 3.2.
MQC and MQD are the level-shifting followers. Their shunts hold each follower current constant, so Vgs of MQA is vin + Vgs of MQD.} -60 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MQA
l=2u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 570 20 540 {lab=fn}
C {devices/lab_pin.sym} 20 540 0 0 {name=l33 sig_type=std_logic lab=fn}
N -20 600 -60 600 {lab=inp}
C {devices/lab_pin.sym} -60 600 2 1 {name=l34 sig_type=std_logic lab=inp}
N 20 630 20 660 {lab=sa}
C {devices/lab_pin.sym} 20 660 0 0 {name=l35 sig_type=std_logic lab=sa}
N 20 600 60 600 {lab=vss}
C {devices/lab_pin.sym} 60 600 0 0 {name=l36 sig_type=std_logic lab=vss}
T {quad 9u/2u in two fingers: Vgs 40 mV under 4.5u/1u, Gm 200 uS with XRQA} 70 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MQD
l=2u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 570 340 540 {lab=xn}
C {devices/lab_pin.sym} 340 540 0 0 {name=l37 sig_type=std_logic lab=xn}
N 300 600 260 600 {lab=inn}
C {devices/lab_pin.sym} 260 600 2 1 {name=l38 sig_type=std_logic lab=inn}
N 340 630 340 660 {lab=sd}
C {devices/lab_pin.sym} 340 660 0 0 {name=l39 sig_type=std_logic lab=sd}
N 340 600 380 600 {lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {follower, same size, current and degeneration} 390 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MQB
l=2u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 660 570 660 540 {lab=fp}
C {devices/lab_pin.sym} 660 540 0 0 {name=l41 sig_type=std_logic lab=fp}
N 620 600 580 600 {lab=inn}
C {devices/lab_pin.sym} 580 600 2 1 {name=l42 sig_type=std_logic lab=inn}
N 660 630 660 660 {lab=sb}
C {devices/lab_pin.sym} 660 660 0 0 {name=l43 sig_type=std_logic lab=sb}
N 660 600 700 600 {lab=vss}
C {devices/lab_pin.sym} 700 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {quad 9u/2u in two fingers: Vgs 40 mV under 4.5u/1u, Gm 200 uS with XRQB} 710 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MQC
l=2u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 570 980 540 {lab=xp}
C {devices/lab_pin.sym} 980 540 0 0 {name=l45 sig_type=std_logic lab=xp}
N 940 600 900 600 {lab=inp}
C {devices/lab_pin.sym} 900 600 2 1 {name=l46 sig_type=std_logic lab=inp}
N 980 630 980 660 {lab=sc}
C {devices/lab_pin.sym} 980 660 0 0 {name=l47 sig_type=std_logic lab=sc}
N 980 600 1020 600 {lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {follower, same size, current and degeneration} 1030 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 600 0 0 {name=MSN
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1300 570 1300 540 {lab=sn}
C {devices/lab_pin.sym} 1300 540 0 0 {name=l49 sig_type=std_logic lab=sn}
N 1260 600 1220 600 {lab=xn}
C {devices/lab_pin.sym} 1220 600 2 1 {name=l50 sig_type=std_logic lab=xn}
N 1300 630 1300 660 {lab=vss}
C {devices/lab_pin.sym} 1300 660 0 0 {name=l51 sig_type=std_logic lab=vss}
N 1300 600 1340 600 {lab=vss}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {shunt 8u: narrow keeps xn high for MQD, wide keeps sn in saturation} 1350 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MSP
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 570 1620 540 {lab=sp}
C {devices/lab_pin.sym} 1620 540 0 0 {name=l53 sig_type=std_logic lab=sp}
N 1580 600 1540 600 {lab=xp}
C {devices/lab_pin.sym} 1540 600 2 1 {name=l54 sig_type=std_logic lab=xp}
N 1620 630 1620 660 {lab=vss}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l55 sig_type=std_logic lab=vss}
N 1620 600 1660 600 {lab=vss}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {shunt 8u: narrow keeps xp high for MQC, wide keeps sp in saturation} 1670 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=MFN
l=1u
w=48u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 850 20 880 {lab=xn}
C {devices/lab_pin.sym} 20 880 0 0 {name=l57 sig_type=std_logic lab=xn}
N -20 820 -60 820 {lab=pb}
C {devices/lab_pin.sym} -60 820 2 1 {name=l58 sig_type=std_logic lab=pb}
N 20 790 20 760 {lab=vdd}
C {devices/lab_pin.sym} 20 760 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 20 820 60 820 {lab=vdd}
C {devices/lab_pin.sym} 60 820 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {unit, follower current sets the quad density} 70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 820 0 0 {name=MFP
l=1u
w=48u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 850 340 880 {lab=xp}
C {devices/lab_pin.sym} 340 880 0 0 {name=l61 sig_type=std_logic lab=xp}
N 300 820 260 820 {lab=pb}
C {devices/lab_pin.sym} 260 820 2 1 {name=l62 sig_type=std_logic lab=pb}
N 340 790 340 760 {lab=vdd}
C {devices/lab_pin.sym} 340 760 0 0 {name=l63 sig_type=std_logic lab=vdd}
N 340 820 380 820 {lab=vdd}
C {devices/lab_pin.sym} 380 820 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {unit, follower current sets the quad density} 390 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 820 0 0 {name=RQA
w=1e-6
l=1.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 640 790 640 760 {lab=sa}
C {devices/lab_pin.sym} 640 760 0 0 {name=l201 sig_type=std_logic lab=sa}
N 640 850 640 880 {lab=sn}
C {devices/lab_pin.sym} 640 880 0 0 {name=l202 sig_type=std_logic lab=sn}
T {455 Ohm, gm R near 0.1 cancels the quad expansion} 710 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 820 0 0 {name=RQD
w=1e-6
l=1.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 790 960 760 {lab=sd}
C {devices/lab_pin.sym} 960 760 0 0 {name=l203 sig_type=std_logic lab=sd}
N 960 850 960 880 {lab=sn}
C {devices/lab_pin.sym} 960 880 0 0 {name=l204 sig_type=std_logic lab=sn}
T {455 Ohm, gm R near 0.1 cancels the quad expansion} 1030 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 820 0 0 {name=RQB
w=1e-6
l=1.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1280 790 1280 760 {lab=sb}
C {devices/lab_pin.sym} 1280 760 0 0 {name=l205 sig_type=std_logic lab=sb}
N 1280 850 1280 880 {lab=sp}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l206 sig_type=std_logic lab=sp}
T {455 Ohm, gm R near 0.1 cancels the quad expansion} 1350 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 820 0 0 {name=RQC
w=1e-6
l=1.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 790 1600 760 {lab=sc}
C {devices/lab_pin.sym} 1600 760 0 0 {name=l207 sig_type=std_logic lab=sc}
N 1600 850 1600 880 {lab=sp}
C {devices/lab_pin.sym} 1600 880 0 0 {name=l208 sig_type=std_logic lab=sp}
T {455 Ohm, gm R near 0.1 cancels the quad expansion} 1670 840 0 0 0.2 0.2 {}
T {Folded cascode} -60 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSRP
l=1u
w=360u
ng=45
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1230 20 1260 {lab=fp}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l65 sig_type=std_logic lab=fp}
N -20 1200 -60 1200 {lab=pb}
C {devices/lab_pin.sym} -60 1200 2 1 {name=l66 sig_type=std_logic lab=pb}
N 20 1170 20 1140 {lab=vdd}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l67 sig_type=std_logic lab=vdd}
N 20 1200 60 1200 {lab=vdd}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {7.5x unit in 8u fingers as MPB, covers the quad peak at 400 mVpp cold} 70 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MSRN
l=1u
w=360u
ng=45
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 1230 340 1260 {lab=fn}
C {devices/lab_pin.sym} 340 1260 0 0 {name=l69 sig_type=std_logic lab=fn}
N 300 1200 260 1200 {lab=pb}
C {devices/lab_pin.sym} 260 1200 2 1 {name=l70 sig_type=std_logic lab=pb}
N 340 1170 340 1140 {lab=vdd}
C {devices/lab_pin.sym} 340 1140 0 0 {name=l71 sig_type=std_logic lab=vdd}
N 340 1200 380 1200 {lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {7.5x unit in 8u fingers as MPB, covers the quad peak at 400 mVpp cold} 390 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MCP
l=0.45u
w=240u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 660 1230 660 1260 {lab=outp}
C {devices/lab_pin.sym} 660 1260 0 0 {name=l73 sig_type=std_logic lab=outp}
N 620 1200 580 1200 {lab=vbpc}
C {devices/lab_pin.sym} 580 1200 2 1 {name=l74 sig_type=std_logic lab=vbpc}
N 660 1170 660 1140 {lab=fp}
C {devices/lab_pin.sym} 660 1140 0 0 {name=l75 sig_type=std_logic lab=fp}
N 660 1200 700 1200 {lab=vdd}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {L=0.45u for gm ro, wide for Vsd(sat), short enough for the folding pole} 710 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MCN
l=0.45u
w=240u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 1230 980 1260 {lab=outn}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l77 sig_type=std_logic lab=outn}
N 940 1200 900 1200 {lab=vbpc}
C {devices/lab_pin.sym} 900 1200 2 1 {name=l78 sig_type=std_logic lab=vbpc}
N 980 1170 980 1140 {lab=fn}
C {devices/lab_pin.sym} 980 1140 0 0 {name=l79 sig_type=std_logic lab=fn}
N 980 1200 1020 1200 {lab=vdd}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {L=0.45u for gm ro, wide for Vsd(sat), short enough for the folding pole} 1030 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MNCP
l=1u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1300 1170 1300 1140 {lab=outp}
C {devices/lab_pin.sym} 1300 1140 0 0 {name=l81 sig_type=std_logic lab=outp}
N 1260 1200 1220 1200 {lab=gp}
C {devices/lab_pin.sym} 1220 1200 2 1 {name=l82 sig_type=std_logic lab=gp}
N 1300 1230 1300 1260 {lab=dp}
C {devices/lab_pin.sym} 1300 1260 0 0 {name=l83 sig_type=std_logic lab=dp}
N 1300 1200 1340 1200 {lab=vss}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {cascode 60u, low Vds(sat) for the output low swing, gate from booster} 1350 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNCN
l=1u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 1170 1620 1140 {lab=outn}
C {devices/lab_pin.sym} 1620 1140 0 0 {name=l85 sig_type=std_logic lab=outn}
N 1580 1200 1540 1200 {lab=gn}
C {devices/lab_pin.sym} 1540 1200 2 1 {name=l86 sig_type=std_logic lab=gn}
N 1620 1230 1620 1260 {lab=dn}
C {devices/lab_pin.sym} 1620 1260 0 0 {name=l87 sig_type=std_logic lab=dn}
N 1620 1200 1660 1200 {lab=vss}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {cascode 60u, low Vds(sat) for the output low swing, gate from booster} 1670 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MGP
l=1u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1390 20 1360 {lab=gp}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l89 sig_type=std_logic lab=gp}
N -20 1420 -60 1420 {lab=dp}
C {devices/lab_pin.sym} -60 1420 2 1 {name=l90 sig_type=std_logic lab=dp}
N 20 1450 20 1480 {lab=vss}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l91 sig_type=std_logic lab=vss}
N 20 1420 60 1420 {lab=vss}
C {devices/lab_pin.sym} 60 1420 0 0 {name=l92 sig_type=std_logic lab=vss}
T {booster, Vgs sets dp near 0.25 V} 70 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1420 0 0 {name=MGN
l=1u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 1390 340 1360 {lab=gn}
C {devices/lab_pin.sym} 340 1360 0 0 {name=l93 sig_type=std_logic lab=gn}
N 300 1420 260 1420 {lab=dn}
C {devices/lab_pin.sym} 260 1420 2 1 {name=l94 sig_type=std_logic lab=dn}
N 340 1450 340 1480 {lab=vss}
C {devices/lab_pin.sym} 340 1480 0 0 {name=l95 sig_type=std_logic lab=vss}
N 340 1420 380 1420 {lab=vss}
C {devices/lab_pin.sym} 380 1420 0 0 {name=l96 sig_type=std_logic lab=vss}
T {booster, Vgs sets dn near 0.25 V} 390 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1420 0 0 {name=MBGP
l=1u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 660 1450 660 1480 {lab=gp}
C {devices/lab_pin.sym} 660 1480 0 0 {name=l97 sig_type=std_logic lab=gp}
N 620 1420 580 1420 {lab=pb}
C {devices/lab_pin.sym} 580 1420 2 1 {name=l98 sig_type=std_logic lab=pb}
N 660 1390 660 1360 {lab=vdd}
C {devices/lab_pin.sym} 660 1360 0 0 {name=l99 sig_type=std_logic lab=vdd}
N 660 1420 700 1420 {lab=vdd}
C {devices/lab_pin.sym} 700 1420 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {booster load, 2 uA, unit density} 710 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1420 0 0 {name=MBGN
l=1u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 1450 980 1480 {lab=gn}
C {devices/lab_pin.sym} 980 1480 0 0 {name=l101 sig_type=std_logic lab=gn}
N 940 1420 900 1420 {lab=pb}
C {devices/lab_pin.sym} 900 1420 2 1 {name=l102 sig_type=std_logic lab=pb}
N 980 1390 980 1360 {lab=vdd}
C {devices/lab_pin.sym} 980 1360 0 0 {name=l103 sig_type=std_logic lab=vdd}
N 980 1420 1020 1420 {lab=vdd}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {booster load, 2 uA, unit density} 1030 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1420 0 0 {name=MKP
l=2u
w=162u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1300 1390 1300 1360 {lab=dp}
C {devices/lab_pin.sym} 1300 1360 0 0 {name=l105 sig_type=std_logic lab=dp}
N 1260 1420 1220 1420 {lab=nk}
C {devices/lab_pin.sym} 1220 1420 2 1 {name=l106 sig_type=std_logic lab=nk}
N 1300 1450 1300 1480 {lab=ksrc}
C {devices/lab_pin.sym} 1300 1480 0 0 {name=l107 sig_type=std_logic lab=ksrc}
N 1300 1420 1340 1420 {lab=vss}
C {devices/lab_pin.sym} 1340 1420 0 0 {name=l108 sig_type=std_logic lab=vss}
T {162u in 8u fingers as MNK, centres the free output common mode over the corners} 1350 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1420 0 0 {name=MKN
l=2u
w=162u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 1390 1620 1360 {lab=dn}
C {devices/lab_pin.sym} 1620 1360 0 0 {name=l109 sig_type=std_logic lab=dn}
N 1580 1420 1540 1420 {lab=nk}
C {devices/lab_pin.sym} 1540 1420 2 1 {name=l110 sig_type=std_logic lab=nk}
N 1620 1450 1620 1480 {lab=ksrc}
C {devices/lab_pin.sym} 1620 1480 0 0 {name=l111 sig_type=std_logic lab=ksrc}
N 1620 1420 1660 1420 {lab=vss}
C {devices/lab_pin.sym} 1660 1420 0 0 {name=l112 sig_type=std_logic lab=vss}
T {162u in 8u fingers as MNK, centres the free output common mode over the corners} 1670 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=MMP
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1610 20 1580 {lab=dp}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l113 sig_type=std_logic lab=dp}
N -20 1640 -60 1640 {lab=cmy}
C {devices/lab_pin.sym} -60 1640 2 1 {name=l114 sig_type=std_logic lab=cmy}
N 20 1670 20 1700 {lab=ksrc}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l115 sig_type=std_logic lab=ksrc}
N 20 1640 60 1640 {lab=vss}
C {devices/lab_pin.sym} 60 1640 0 0 {name=l116 sig_type=std_logic lab=vss}
T {2x MD, 32 um2 for gm matching, the pair splits the 2f common-mode current} 70 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1640 0 0 {name=MMN
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 1610 340 1580 {lab=dn}
C {devices/lab_pin.sym} 340 1580 0 0 {name=l117 sig_type=std_logic lab=dn}
N 300 1640 260 1640 {lab=cmy}
C {devices/lab_pin.sym} 260 1640 2 1 {name=l118 sig_type=std_logic lab=cmy}
N 340 1670 340 1700 {lab=ksrc}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l119 sig_type=std_logic lab=ksrc}
N 340 1640 380 1640 {lab=vss}
C {devices/lab_pin.sym} 380 1640 0 0 {name=l120 sig_type=std_logic lab=vss}
T {2x MD, 32 um2 for gm matching, the pair splits the 2f common-mode current} 390 1660 0 0 0.2 0.2 {}
T {Common-mode feedback} -60 1900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=MET
l=4u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1990 20 1960 {lab=et}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l121 sig_type=std_logic lab=et}
N -20 2020 -60 2020 {lab=ibias}
C {devices/lab_pin.sym} -60 2020 2 1 {name=l122 sig_type=std_logic lab=ibias}
N 20 2050 20 2080 {lab=bsrc}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l123 sig_type=std_logic lab=bsrc}
N 20 2020 60 2020 {lab=vss}
C {devices/lab_pin.sym} 60 2020 0 0 {name=l124 sig_type=std_logic lab=vss}
T {error amplifier tail, 20 uA} 70 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2020 0 0 {name=ME1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 1990 340 1960 {lab=ea}
C {devices/lab_pin.sym} 340 1960 0 0 {name=l125 sig_type=std_logic lab=ea}
N 300 2020 260 2020 {lab=sense}
C {devices/lab_pin.sym} 260 2020 2 1 {name=l126 sig_type=std_logic lab=sense}
N 340 2050 340 2080 {lab=et}
C {devices/lab_pin.sym} 340 2080 0 0 {name=l127 sig_type=std_logic lab=et}
N 340 2020 380 2020 {lab=vss}
C {devices/lab_pin.sym} 380 2020 0 0 {name=l128 sig_type=std_logic lab=vss}
T {sense input} 390 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2020 0 0 {name=ME2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 660 1990 660 1960 {lab=eb}
C {devices/lab_pin.sym} 660 1960 0 0 {name=l129 sig_type=std_logic lab=eb}
N 620 2020 580 2020 {lab=vcm}
C {devices/lab_pin.sym} 580 2020 2 1 {name=l130 sig_type=std_logic lab=vcm}
N 660 2050 660 2080 {lab=et}
C {devices/lab_pin.sym} 660 2080 0 0 {name=l131 sig_type=std_logic lab=et}
N 660 2020 700 2020 {lab=vss}
C {devices/lab_pin.sym} 700 2020 0 0 {name=l132 sig_type=std_logic lab=vss}
T {reference input} 710 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2020 0 0 {name=MLA
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 2050 980 2080 {lab=ea}
C {devices/lab_pin.sym} 980 2080 0 0 {name=l133 sig_type=std_logic lab=ea}
N 940 2020 900 2020 {lab=ea}
C {devices/lab_pin.sym} 900 2020 2 1 {name=l134 sig_type=std_logic lab=ea}
N 980 1990 980 1960 {lab=vdd}
C {devices/lab_pin.sym} 980 1960 0 0 {name=l135 sig_type=std_logic lab=vdd}
N 980 2020 1020 2020 {lab=vdd}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {diode, 4:3 against its cross device} 1030 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2020 0 0 {name=MLB
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 2050 1300 2080 {lab=eb}
C {devices/lab_pin.sym} 1300 2080 0 0 {name=l137 sig_type=std_logic lab=eb}
N 1260 2020 1220 2020 {lab=eb}
C {devices/lab_pin.sym} 1220 2020 2 1 {name=l138 sig_type=std_logic lab=eb}
N 1300 1990 1300 1960 {lab=vdd}
C {devices/lab_pin.sym} 1300 1960 0 0 {name=l139 sig_type=std_logic lab=vdd}
N 1300 2020 1340 2020 {lab=vdd}
C {devices/lab_pin.sym} 1340 2020 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {diode, 4:3 against its cross device} 1350 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2020 0 0 {name=MO
l=0.5u
w=9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 2050 1620 2080 {lab=cmx}
C {devices/lab_pin.sym} 1620 2080 0 0 {name=l141 sig_type=std_logic lab=cmx}
N 1580 2020 1540 2020 {lab=ea}
C {devices/lab_pin.sym} 1540 2020 2 1 {name=l142 sig_type=std_logic lab=ea}
N 1620 1990 1620 1960 {lab=vdd}
C {devices/lab_pin.sym} 1620 1960 0 0 {name=l143 sig_type=std_logic lab=vdd}
N 1620 2020 1660 2020 {lab=vdd}
C {devices/lab_pin.sym} 1660 2020 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {1.29x ME1, centres the sink range} 1670 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MD
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2210 20 2180 {lab=cmx}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l145 sig_type=std_logic lab=cmx}
N -20 2240 -60 2240 {lab=cmx}
C {devices/lab_pin.sym} -60 2240 2 1 {name=l146 sig_type=std_logic lab=cmx}
N 20 2270 20 2300 {lab=vss}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l147 sig_type=std_logic lab=vss}
N 20 2240 60 2240 {lab=vss}
C {devices/lab_pin.sym} 60 2240 0 0 {name=l148 sig_type=std_logic lab=vss}
T {half of MMP, low-impedance cmo} 70 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2240 0 0 {name=MXA
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 2270 340 2300 {lab=ea}
C {devices/lab_pin.sym} 340 2300 0 0 {name=l169 sig_type=std_logic lab=ea}
N 300 2240 260 2240 {lab=ga}
C {devices/lab_pin.sym} 260 2240 2 1 {name=l170 sig_type=std_logic lab=ga}
N 340 2210 340 2180 {lab=vdd}
C {devices/lab_pin.sym} 340 2180 0 0 {name=l171 sig_type=std_logic lab=vdd}
N 340 2240 380 2240 {lab=vdd}
C {devices/lab_pin.sym} 380 2240 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {cross load, 3/4 of MLA: 7x gain at DC} 390 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2240 0 0 {name=MXB
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 660 2270 660 2300 {lab=eb}
C {devices/lab_pin.sym} 660 2300 0 0 {name=l173 sig_type=std_logic lab=eb}
N 620 2240 580 2240 {lab=gb}
C {devices/lab_pin.sym} 580 2240 2 1 {name=l174 sig_type=std_logic lab=gb}
N 660 2210 660 2180 {lab=vdd}
C {devices/lab_pin.sym} 660 2180 0 0 {name=l175 sig_type=std_logic lab=vdd}
N 660 2240 700 2240 {lab=vdd}
C {devices/lab_pin.sym} 700 2240 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {cross load, 3/4 of MLB: 7x gain at DC} 710 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2240 0 0 {name=RXA
w=0.5e-6
l=389e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 960 2210 960 2180 {lab=eb}
C {devices/lab_pin.sym} 960 2180 0 0 {name=l177 sig_type=std_logic lab=eb}
N 960 2270 960 2300 {lab=ga}
C {devices/lab_pin.sym} 960 2300 0 0 {name=l178 sig_type=std_logic lab=ga}
T {200 kOhm, zero at 2 MHz with CXA} 1030 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 2240 0 0 {name=RXB
w=0.5e-6
l=389e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1280 2210 1280 2180 {lab=ea}
C {devices/lab_pin.sym} 1280 2180 0 0 {name=l179 sig_type=std_logic lab=ea}
N 1280 2270 1280 2300 {lab=gb}
C {devices/lab_pin.sym} 1280 2300 0 0 {name=l180 sig_type=std_logic lab=gb}
T {200 kOhm, zero at 2 MHz with CXB} 1350 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2240 0 0 {name=CXA
model=cap_cmim
w=16.3e-6
l=16.3e-6
m=1
spiceprefix=X
}
N 1600 2210 1600 2180 {lab=ea}
C {devices/lab_pin.sym} 1600 2180 0 0 {name=l181 sig_type=std_logic lab=ea}
N 1600 2270 1600 2300 {lab=ga}
C {devices/lab_pin.sym} 1600 2300 0 0 {name=l182 sig_type=std_logic lab=ga}
T {0.4 pF, MXA a diode above 2 MHz} 1670 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 2240 0 0 {name=CXB
model=cap_cmim
w=16.3e-6
l=16.3e-6
m=1
spiceprefix=X
}
N 1920 2210 1920 2180 {lab=eb}
C {devices/lab_pin.sym} 1920 2180 0 0 {name=l183 sig_type=std_logic lab=eb}
N 1920 2270 1920 2300 {lab=gb}
C {devices/lab_pin.sym} 1920 2300 0 0 {name=l184 sig_type=std_logic lab=gb}
T {0.4 pF, MXB a diode above 2 MHz} 1990 2260 0 0 0.2 0.2 {}
T {MXA and MXB take their gates from the opposite side below 2 MHz and from their own drain above it.
The error amplifier then has 7 times its diode-load gain at DC and the same gain near the loop crossover.} -60 2360 0 0 0.25 0.25 {}
T {Sense network} -60 2500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2620 0 0 {name=RSP
w=0.5e-6
l=973e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 2590 0 2560 {lab=rp}
C {devices/lab_pin.sym} 0 2560 0 0 {name=l149 sig_type=std_logic lab=rp}
N 0 2650 0 2680 {lab=sense}
C {devices/lab_pin.sym} 0 2680 0 0 {name=l150 sig_type=std_logic lab=sense}
T {500 kOhm, Gm 2R = 200} 70 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2620 0 0 {name=RSN
w=0.5e-6
l=973e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 320 2590 320 2560 {lab=rn}
C {devices/lab_pin.sym} 320 2560 0 0 {name=l151 sig_type=std_logic lab=rn}
N 320 2650 320 2680 {lab=sense}
C {devices/lab_pin.sym} 320 2680 0 0 {name=l152 sig_type=std_logic lab=sense}
T {500 kOhm, Gm 2R = 200} 390 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2620 0 0 {name=CSP
model=cap_cmim
w=28.3e-6
l=28.3e-6
m=1
spiceprefix=X
}
N 640 2590 640 2560 {lab=outp}
C {devices/lab_pin.sym} 640 2560 0 0 {name=l153 sig_type=std_logic lab=outp}
N 640 2650 640 2680 {lab=sense}
C {devices/lab_pin.sym} 640 2680 0 0 {name=l154 sig_type=std_logic lab=sense}
T {1.2 pF, 10x the sense node} 710 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2620 0 0 {name=CSN
model=cap_cmim
w=28.3e-6
l=28.3e-6
m=1
spiceprefix=X
}
N 960 2590 960 2560 {lab=outn}
C {devices/lab_pin.sym} 960 2560 0 0 {name=l155 sig_type=std_logic lab=outn}
N 960 2650 960 2680 {lab=sense}
C {devices/lab_pin.sym} 960 2680 0 0 {name=l156 sig_type=std_logic lab=sense}
T {1.2 pF, 10x the sense node} 1030 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2620 0 0 {name=CFP
model=cap_cmim
w=15.2e-6
l=15.2e-6
m=1
spiceprefix=X
}
N 1280 2590 1280 2560 {lab=inp}
C {devices/lab_pin.sym} 1280 2560 0 0 {name=l157 sig_type=std_logic lab=inp}
N 1280 2650 1280 2680 {lab=fp}
C {devices/lab_pin.sym} 1280 2680 0 0 {name=l158 sig_type=std_logic lab=fp}
T {347 fF lead into the folding node, so it survives in a gyrator; sized on the drawn OTA} 1350 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2620 0 0 {name=CFN
model=cap_cmim
w=15.2e-6
l=15.2e-6
m=1
spiceprefix=X
}
N 1600 2590 1600 2560 {lab=inn}
C {devices/lab_pin.sym} 1600 2560 0 0 {name=l159 sig_type=std_logic lab=inn}
N 1600 2650 1600 2680 {lab=fn}
C {devices/lab_pin.sym} 1600 2680 0 0 {name=l160 sig_type=std_logic lab=fn}
T {347 fF lead into the folding node, so it survives in a gyrator; sized on the drawn OTA} 1670 2640 0 0 0.2 0.2 {}
T {Power-down} -60 2780 0 0 0.4 0.4 {}
T {en low grounds ibias, the NMOS cascode gates and the sink mirror, lifts the PMOS bias and cascode gates to vdd,
and opens the cmo, cmi and sense paths, so a stopped OTA leaves its node loop and adds no conductance to its outputs.} -60 2820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=MPI
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 2930 20 2960 {lab=enb}
C {devices/lab_pin.sym} 20 2960 0 0 {name=l301 sig_type=std_logic lab=enb}
N -20 2900 -60 2900 {lab=en}
C {devices/lab_pin.sym} -60 2900 2 1 {name=l302 sig_type=std_logic lab=en}
N 20 2870 20 2840 {lab=vdd}
C {devices/lab_pin.sym} 20 2840 0 0 {name=l303 sig_type=std_logic lab=vdd}
N 20 2900 60 2900 {lab=vdd}
C {devices/lab_pin.sym} 60 2900 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {inverter for the switch gates} 70 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2900 0 0 {name=MNI
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 2870 340 2840 {lab=enb}
C {devices/lab_pin.sym} 340 2840 0 0 {name=l305 sig_type=std_logic lab=enb}
N 300 2900 260 2900 {lab=en}
C {devices/lab_pin.sym} 260 2900 2 1 {name=l306 sig_type=std_logic lab=en}
N 340 2930 340 2960 {lab=vss}
C {devices/lab_pin.sym} 340 2960 0 0 {name=l307 sig_type=std_logic lab=vss}
N 340 2900 380 2900 {lab=vss}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l308 sig_type=std_logic lab=vss}
T {inverter for the switch gates} 390 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2900 0 0 {name=MZI
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 660 2870 660 2840 {lab=ibias}
C {devices/lab_pin.sym} 660 2840 0 0 {name=l309 sig_type=std_logic lab=ibias}
N 620 2900 580 2900 {lab=enb}
C {devices/lab_pin.sym} 580 2900 2 1 {name=l310 sig_type=std_logic lab=enb}
N 660 2930 660 2960 {lab=vss}
C {devices/lab_pin.sym} 660 2960 0 0 {name=l311 sig_type=std_logic lab=vss}
N 660 2900 700 2900 {lab=vss}
C {devices/lab_pin.sym} 700 2900 0 0 {name=l312 sig_type=std_logic lab=vss}
T {takes the bias current to vss} 710 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2900 0 0 {name=MZGP
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1300 2870 1300 2840 {lab=gp}
C {devices/lab_pin.sym} 1300 2840 0 0 {name=l317 sig_type=std_logic lab=gp}
N 1260 2900 1220 2900 {lab=enb}
C {devices/lab_pin.sym} 1220 2900 2 1 {name=l318 sig_type=std_logic lab=enb}
N 1300 2930 1300 2960 {lab=vss}
C {devices/lab_pin.sym} 1300 2960 0 0 {name=l319 sig_type=std_logic lab=vss}
N 1300 2900 1340 2900 {lab=vss}
C {devices/lab_pin.sym} 1340 2900 0 0 {name=l320 sig_type=std_logic lab=vss}
T {NMOS cascode gate to vss} 1350 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2900 0 0 {name=MZGN
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 2870 1620 2840 {lab=gn}
C {devices/lab_pin.sym} 1620 2840 0 0 {name=l321 sig_type=std_logic lab=gn}
N 1580 2900 1540 2900 {lab=enb}
C {devices/lab_pin.sym} 1540 2900 2 1 {name=l322 sig_type=std_logic lab=enb}
N 1620 2930 1620 2960 {lab=vss}
C {devices/lab_pin.sym} 1620 2960 0 0 {name=l323 sig_type=std_logic lab=vss}
N 1620 2900 1660 2900 {lab=vss}
C {devices/lab_pin.sym} 1660 2900 0 0 {name=l324 sig_type=std_logic lab=vss}
T {NMOS cascode gate to vss} 1670 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MZB
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 3150 20 3180 {lab=pb}
C {devices/lab_pin.sym} 20 3180 0 0 {name=l325 sig_type=std_logic lab=pb}
N -20 3120 -60 3120 {lab=en}
C {devices/lab_pin.sym} -60 3120 2 1 {name=l326 sig_type=std_logic lab=en}
N 20 3090 20 3060 {lab=vdd}
C {devices/lab_pin.sym} 20 3060 0 0 {name=l327 sig_type=std_logic lab=vdd}
N 20 3120 60 3120 {lab=vdd}
C {devices/lab_pin.sym} 60 3120 0 0 {name=l328 sig_type=std_logic lab=vdd}
T {PMOS bias gate to vdd} 70 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3120 0 0 {name=MZC
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 3150 340 3180 {lab=vbpc}
C {devices/lab_pin.sym} 340 3180 0 0 {name=l329 sig_type=std_logic lab=vbpc}
N 300 3120 260 3120 {lab=en}
C {devices/lab_pin.sym} 260 3120 2 1 {name=l330 sig_type=std_logic lab=en}
N 340 3090 340 3060 {lab=vdd}
C {devices/lab_pin.sym} 340 3060 0 0 {name=l331 sig_type=std_logic lab=vdd}
N 340 3120 380 3120 {lab=vdd}
C {devices/lab_pin.sym} 380 3120 0 0 {name=l332 sig_type=std_logic lab=vdd}
T {PMOS cascode gate to vdd} 390 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3120 0 0 {name=MTON
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 660 3090 660 3060 {lab=cmo}
C {devices/lab_pin.sym} 660 3060 0 0 {name=l333 sig_type=std_logic lab=cmo}
N 620 3120 580 3120 {lab=en}
C {devices/lab_pin.sym} 580 3120 2 1 {name=l334 sig_type=std_logic lab=en}
N 660 3150 660 3180 {lab=cmx}
C {devices/lab_pin.sym} 660 3180 0 0 {name=l335 sig_type=std_logic lab=cmx}
N 660 3120 700 3120 {lab=vss}
C {devices/lab_pin.sym} 700 3120 0 0 {name=l336 sig_type=std_logic lab=vss}
T {cmo switch, far below the MD diode impedance} 710 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3120 0 0 {name=MTOP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 3150 980 3180 {lab=cmo}
C {devices/lab_pin.sym} 980 3180 0 0 {name=l337 sig_type=std_logic lab=cmo}
N 940 3120 900 3120 {lab=enb}
C {devices/lab_pin.sym} 900 3120 2 1 {name=l338 sig_type=std_logic lab=enb}
N 980 3090 980 3060 {lab=cmx}
C {devices/lab_pin.sym} 980 3060 0 0 {name=l339 sig_type=std_logic lab=cmx}
N 980 3120 1020 3120 {lab=vdd}
C {devices/lab_pin.sym} 1020 3120 0 0 {name=l340 sig_type=std_logic lab=vdd}
T {cmo switch, far below the MD diode impedance} 1030 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3120 0 0 {name=MTIN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1300 3090 1300 3060 {lab=cmy}
C {devices/lab_pin.sym} 1300 3060 0 0 {name=l341 sig_type=std_logic lab=cmy}
N 1260 3120 1220 3120 {lab=en}
C {devices/lab_pin.sym} 1220 3120 2 1 {name=l342 sig_type=std_logic lab=en}
N 1300 3150 1300 3180 {lab=cmi}
C {devices/lab_pin.sym} 1300 3180 0 0 {name=l343 sig_type=std_logic lab=cmi}
N 1300 3120 1340 3120 {lab=vss}
C {devices/lab_pin.sym} 1340 3120 0 0 {name=l344 sig_type=std_logic lab=vss}
T {cmi switch into gates only} 1350 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3120 0 0 {name=MTIP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 3150 1620 3180 {lab=cmy}
C {devices/lab_pin.sym} 1620 3180 0 0 {name=l345 sig_type=std_logic lab=cmy}
N 1580 3120 1540 3120 {lab=enb}
C {devices/lab_pin.sym} 1540 3120 2 1 {name=l346 sig_type=std_logic lab=enb}
N 1620 3090 1620 3060 {lab=cmi}
C {devices/lab_pin.sym} 1620 3060 0 0 {name=l347 sig_type=std_logic lab=cmi}
N 1620 3120 1660 3120 {lab=vdd}
C {devices/lab_pin.sym} 1660 3120 0 0 {name=l348 sig_type=std_logic lab=vdd}
T {cmi switch into gates only} 1670 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3340 0 0 {name=MZM
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 3310 20 3280 {lab=cmy}
C {devices/lab_pin.sym} 20 3280 0 0 {name=l349 sig_type=std_logic lab=cmy}
N -20 3340 -60 3340 {lab=enb}
C {devices/lab_pin.sym} -60 3340 2 1 {name=l350 sig_type=std_logic lab=enb}
N 20 3370 20 3400 {lab=vss}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l351 sig_type=std_logic lab=vss}
N 20 3340 60 3340 {lab=vss}
C {devices/lab_pin.sym} 60 3340 0 0 {name=l352 sig_type=std_logic lab=vss}
T {controlled sinks off} 70 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3340 0 0 {name=MTSPN
l=0.13u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 340 3310 340 3280 {lab=outp}
C {devices/lab_pin.sym} 340 3280 0 0 {name=l353 sig_type=std_logic lab=outp}
N 300 3340 260 3340 {lab=en}
C {devices/lab_pin.sym} 260 3340 2 1 {name=l354 sig_type=std_logic lab=en}
N 340 3370 340 3400 {lab=rp}
C {devices/lab_pin.sym} 340 3400 0 0 {name=l355 sig_type=std_logic lab=rp}
N 340 3340 380 3340 {lab=vss}
C {devices/lab_pin.sym} 380 3340 0 0 {name=l356 sig_type=std_logic lab=vss}
T {off cuts the sense pair from the output, on adds under 2 % to it} 390 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3340 0 0 {name=MTSPP
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 660 3370 660 3400 {lab=outp}
C {devices/lab_pin.sym} 660 3400 0 0 {name=l357 sig_type=std_logic lab=outp}
N 620 3340 580 3340 {lab=enb}
C {devices/lab_pin.sym} 580 3340 2 1 {name=l358 sig_type=std_logic lab=enb}
N 660 3310 660 3280 {lab=rp}
C {devices/lab_pin.sym} 660 3280 0 0 {name=l359 sig_type=std_logic lab=rp}
N 660 3340 700 3340 {lab=vdd}
C {devices/lab_pin.sym} 700 3340 0 0 {name=l360 sig_type=std_logic lab=vdd}
T {off cuts the sense pair from the output, on adds under 2 % to it} 710 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3340 0 0 {name=MTSNN
l=0.13u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 3310 980 3280 {lab=outn}
C {devices/lab_pin.sym} 980 3280 0 0 {name=l361 sig_type=std_logic lab=outn}
N 940 3340 900 3340 {lab=en}
C {devices/lab_pin.sym} 900 3340 2 1 {name=l362 sig_type=std_logic lab=en}
N 980 3370 980 3400 {lab=rn}
C {devices/lab_pin.sym} 980 3400 0 0 {name=l363 sig_type=std_logic lab=rn}
N 980 3340 1020 3340 {lab=vss}
C {devices/lab_pin.sym} 1020 3340 0 0 {name=l364 sig_type=std_logic lab=vss}
T {off cuts the sense pair from the output, on adds under 2 % to it} 1030 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3340 0 0 {name=MTSNP
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 3370 1300 3400 {lab=outn}
C {devices/lab_pin.sym} 1300 3400 0 0 {name=l365 sig_type=std_logic lab=outn}
N 1260 3340 1220 3340 {lab=enb}
C {devices/lab_pin.sym} 1220 3340 2 1 {name=l366 sig_type=std_logic lab=enb}
N 1300 3310 1300 3280 {lab=rn}
C {devices/lab_pin.sym} 1300 3280 0 0 {name=l367 sig_type=std_logic lab=rn}
N 1300 3340 1340 3340 {lab=vdd}
C {devices/lab_pin.sym} 1340 3340 0 0 {name=l368 sig_type=std_logic lab=vdd}
T {off cuts the sense pair from the output, on adds under 2 % to it} 1350 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3340 0 0 {name=MFT
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 3310 1620 3280 {lab=bsrc}
C {devices/lab_pin.sym} 1620 3280 0 0 {name=l369 sig_type=std_logic lab=bsrc}
N 1580 3340 1540 3340 {lab=en}
C {devices/lab_pin.sym} 1540 3340 2 1 {name=l370 sig_type=std_logic lab=en}
N 1620 3370 1620 3400 {lab=vss}
C {devices/lab_pin.sym} 1620 3400 0 0 {name=l371 sig_type=std_logic lab=vss}
N 1620 3340 1660 3340 {lab=vss}
C {devices/lab_pin.sym} 1660 3340 0 0 {name=l372 sig_type=std_logic lab=vss}
T {footer of MB1, MB2 and MET, three fingers of the MB0 footer for the same drop; short L for a high threshold, because the long mirrors leak at zero gate voltage hot} 1670 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3560 0 0 {name=MZEA
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 3590 20 3620 {lab=ea}
C {devices/lab_pin.sym} 20 3620 0 0 {name=l373 sig_type=std_logic lab=ea}
N -20 3560 -60 3560 {lab=en}
C {devices/lab_pin.sym} -60 3560 2 1 {name=l374 sig_type=std_logic lab=en}
N 20 3530 20 3500 {lab=vdd}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l375 sig_type=std_logic lab=vdd}
N 20 3560 60 3560 {lab=vdd}
C {devices/lab_pin.sym} 60 3560 0 0 {name=l376 sig_type=std_logic lab=vdd}
T {error amplifier load off, so MO stops} 70 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3560 0 0 {name=MZEB
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 340 3590 340 3620 {lab=eb}
C {devices/lab_pin.sym} 340 3620 0 0 {name=l377 sig_type=std_logic lab=eb}
N 300 3560 260 3560 {lab=en}
C {devices/lab_pin.sym} 260 3560 2 1 {name=l378 sig_type=std_logic lab=en}
N 340 3530 340 3500 {lab=vdd}
C {devices/lab_pin.sym} 340 3500 0 0 {name=l379 sig_type=std_logic lab=vdd}
N 340 3560 380 3560 {lab=vdd}
C {devices/lab_pin.sym} 380 3560 0 0 {name=l380 sig_type=std_logic lab=vdd}
T {error amplifier load off, so MO stops} 390 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3560 0 0 {name=MFK
l=0.13u
w=48u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 3530 980 3500 {lab=ksrc}
C {devices/lab_pin.sym} 980 3500 0 0 {name=l385 sig_type=std_logic lab=ksrc}
N 940 3560 900 3560 {lab=en}
C {devices/lab_pin.sym} 900 3560 2 1 {name=l386 sig_type=std_logic lab=en}
N 980 3590 980 3620 {lab=vss}
C {devices/lab_pin.sym} 980 3620 0 0 {name=l387 sig_type=std_logic lab=vss}
N 980 3560 1020 3560 {lab=vss}
C {devices/lab_pin.sym} 1020 3560 0 0 {name=l388 sig_type=std_logic lab=vss}
T {footer of the sinks and their diode, 4 mV at 400 uA; off, it stops the sinks leaking from the live outputs hot. MD stays on vss, because on the footer its current would reach the sinks outside the cmi path} 1030 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3560 0 0 {name=MZDP
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 3590 1300 3620 {lab=dp}
C {devices/lab_pin.sym} 1300 3620 0 0 {name=l389 sig_type=std_logic lab=dp}
N 1260 3560 1220 3560 {lab=en}
C {devices/lab_pin.sym} 1220 3560 2 1 {name=l390 sig_type=std_logic lab=en}
N 1300 3530 1300 3500 {lab=vdd}
C {devices/lab_pin.sym} 1300 3500 0 0 {name=l391 sig_type=std_logic lab=vdd}
N 1300 3560 1340 3560 {lab=vdd}
C {devices/lab_pin.sym} 1340 3560 0 0 {name=l392 sig_type=std_logic lab=vdd}
T {lifts the cascode source off, so the NMOS cascode blocks the output} 1350 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3560 0 0 {name=MZDN
l=0.5u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 3590 1620 3620 {lab=dn}
C {devices/lab_pin.sym} 1620 3620 0 0 {name=l393 sig_type=std_logic lab=dn}
N 1580 3560 1540 3560 {lab=en}
C {devices/lab_pin.sym} 1540 3560 2 1 {name=l394 sig_type=std_logic lab=en}
N 1620 3530 1620 3500 {lab=vdd}
C {devices/lab_pin.sym} 1620 3500 0 0 {name=l395 sig_type=std_logic lab=vdd}
N 1620 3560 1660 3560 {lab=vdd}
C {devices/lab_pin.sym} 1660 3560 0 0 {name=l396 sig_type=std_logic lab=vdd}
T {lifts the cascode source off, so the NMOS cascode blocks the output} 1670 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3560 0 0 {name=MFT0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 660 3530 660 3500 {lab=bsrc0}
C {devices/lab_pin.sym} 660 3500 0 0 {name=l397 sig_type=std_logic lab=bsrc0}
N 620 3560 580 3560 {lab=en}
C {devices/lab_pin.sym} 580 3560 2 1 {name=l398 sig_type=std_logic lab=en}
N 660 3590 660 3620 {lab=vss}
C {devices/lab_pin.sym} 660 3620 0 0 {name=l399 sig_type=std_logic lab=vss}
N 660 3560 700 3560 {lab=vss}
C {devices/lab_pin.sym} 700 3560 0 0 {name=l400 sig_type=std_logic lab=vss}
T {footer of MB0 alone, so the mirrors leak into no grounded ibias when off} 710 3580 0 0 0.2 0.2 {}
