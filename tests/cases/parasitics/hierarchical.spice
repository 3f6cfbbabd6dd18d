* hierarchical, the ota extracted as a subcircuit of its own
.subckt ota INP INN OUT VB VDD VSS
C0 INP VSS 2f
.ends
.subckt section A B E VB VDD VSS
X0 A B E VB VDD VSS ota
C0 A B 10f
.ends
