* no_signal, no capacitor on A, B or E
.subckt section A B E VB VDD VSS
Rw0 A A__n1 2.5
C0 VDD VSS 100f
C1 xg1_tail__a_n721_n2510n0 VSS 50f
C2 A__t0 a__t1 9f
.ends
