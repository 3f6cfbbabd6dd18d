* ---------------------------------------------------------------------------
* cres.spice  Behavioural fluid resistor with a known common-mode swing
* ---------------------------------------------------------------------------
* The conductance g0 (1 + swing_gain x + static_gain y) follows x, the
* common mode through a high-pass of time constant tau, which is still at
* DC as in the transistor cell, and y, the common mode's own move. The channel current carries a cubic term of cubic_gain.
* The capacitors put capacitive current of the order of the channel
* current into both terminals at 10 kHz. The bias gates sit at fixed levels.

.subckt cres P N T VB VDD VSS
Bmiddle MIDDLE VSS V={(V(P)+V(N))/2}
Rlow MIDDLE SLOW 1e6
Clow SLOW VSS {tau/1e6}
Bchannel P N I={g0*(1 + swing_gain*(V(MIDDLE) - V(SLOW)) + static_gain*(V(MIDDLE) - 0.9))*((V(P) - V(N)) + cubic_gain*(V(P) - V(N))*(V(P) - V(N))*(V(P) - V(N)))}
Cp P VSS 1p
Cn N VSS 1p
Cpn P N 0.3p
Rgate VB VSS 1e6
Vgn GN VSS 1.35
Vgp GP VSS 0.25
.ends cres
