* known, hand-written section with every sum known
.subckt section A B E VB VDD VSS
X0 a__t0 b__t1 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X1 xg1_tail__a_n721_n2510t0 VB__t0 VSS__t1 VSS__t2 sky130_fd_pr__nfet_01v8 w=4 l=4
Rw0 A a__n1 2.5
Rw1 b__n3 B 4.1
C0 a__n1 B 10f
c1 A__t2 b__t3 1.5f
C2 A E 2e-15
C3 e__x B__y 0.5p
C4 a VSS 3f
C5 A__n1 xg1_tail__a_n721_n2510n0 0.25f
C6 b__n3 vss 4e-15
C7 VB b 1f
C8 E vdd 7f
C9 e__t0 E__t1 9f
C10 VDD VSS 100f
C11 xg1_tail__a_n721_n2510n0 VSS 50f
.ends
