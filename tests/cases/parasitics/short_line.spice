* short_line, a capacitor with one node
.subckt section A B E VB VDD VSS
C0 A B 10f
C1 A 3f
.ends
