* ---------------------------------------------------------------------------
* skirt_chain.inc  Band-pass tank and six buffered real poles
* ---------------------------------------------------------------------------
* The case deck sets cpole. The tank of 3.16k, 0.1 H and 253.303 nF
* resonates at 1000.0 Hz with a Q of 5.03. Each pole is 10k and cpole
* behind a unit buffer, and Y6 is the output.

Vin X 0 dc 0 ac 1
Rs X Z 3.16k
Lt Z 0 0.1
Ct Z 0 253.303n

E1 B1 0 Z 0 1
R1 B1 Y1 10k
C1 Y1 0 {cpole}
E2 B2 0 Y1 0 1
R2 B2 Y2 10k
C2 Y2 0 {cpole}
E3 B3 0 Y2 0 1
R3 B3 Y3 10k
C3 Y3 0 {cpole}
E4 B4 0 Y3 0 1
R4 B4 Y4 10k
C4 Y4 0 {cpole}
E5 B5 0 Y4 0 1
R5 B5 Y5 10k
C5 Y5 0 {cpole}
E6 B6 0 Y5 0 1
R6 B6 Y6 10k
C6 Y6 0 {cpole}
