* continued, a capacitor whose value is on a continuation line
.subckt section A B E VB VDD VSS
C0 A B
+ 10f
C1 A VSS 3f
.ends
