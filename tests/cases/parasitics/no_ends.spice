* no_ends, a section cut off before its end
.subckt section A B E VB VDD VSS
C0 A B 10f
C1 A VSS 3f
