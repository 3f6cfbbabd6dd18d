* no_subckt, capacitors with no subcircuit around them
C0 A B 10f
C1 A VSS 3f
