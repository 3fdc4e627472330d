* two halves with known wiring capacitance
.subckt half inp inn outp outn vss
X0 fn inp sa vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4.5u l=2u
X1 fp inn sb vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4.5u l=2u
X2 outp gp dp vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u
X3 outn gn dn vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u
X4 xp xp sp vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X5 xn xn sn vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
C0 inp vss 10f
C1 inn vss 9.6f
C2 inp inn 2f
C3 outp vss 20f
C4 vss outn 20.5f
C5 fp vss 1e-15
C6 fn vss 1e-15
C7 dp vss 3f
C8 dn vss 3f
C9 gp gn 0.5f
C10 xp vss 4f
C11 xn vss 4f
C12 sp vss 2f
C13 sn vss 2.04f
C14 inp inp 5f
.ends
