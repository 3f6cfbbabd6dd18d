* garbled, one capacitor value that is no number
.subckt section A B E VB VDD VSS
C0 A B 10f
C1 A VSS 2.3e-1x5
.ends
