* ---------------------------------------------------------------------------
* cascade16.spice  Resistor and capacitor taps with known noise
* ---------------------------------------------------------------------------
* Tap k is R_k = k x 100k from IN to A_k with 1 nF to VSS, and B_k sits on
* VSS through a source, so its velocity noise is that of R_k alone.

.subckt cascade16 IN A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 A_16
+ B_1 B_2 B_3 B_4 B_5 B_6 B_7 B_8 B_9 B_10 B_11 B_12 B_13 B_14 B_15 B_16
+ IREF_HI IREF_LO VDD VSS
Ra1 IN A_1 100k
Ca1 A_1 VSS 1n
Vb1 B_1 VSS 0
Ra2 IN A_2 200k
Ca2 A_2 VSS 1n
Vb2 B_2 VSS 0
Ra3 IN A_3 300k
Ca3 A_3 VSS 1n
Vb3 B_3 VSS 0
Ra4 IN A_4 400k
Ca4 A_4 VSS 1n
Vb4 B_4 VSS 0
Ra5 IN A_5 500k
Ca5 A_5 VSS 1n
Vb5 B_5 VSS 0
Ra6 IN A_6 600k
Ca6 A_6 VSS 1n
Vb6 B_6 VSS 0
Ra7 IN A_7 700k
Ca7 A_7 VSS 1n
Vb7 B_7 VSS 0
Ra8 IN A_8 800k
Ca8 A_8 VSS 1n
Vb8 B_8 VSS 0
Ra9 IN A_9 900k
Ca9 A_9 VSS 1n
Vb9 B_9 VSS 0
Ra10 IN A_10 1000k
Ca10 A_10 VSS 1n
Vb10 B_10 VSS 0
Ra11 IN A_11 1100k
Ca11 A_11 VSS 1n
Vb11 B_11 VSS 0
Ra12 IN A_12 1200k
Ca12 A_12 VSS 1n
Vb12 B_12 VSS 0
Ra13 IN A_13 1300k
Ca13 A_13 VSS 1n
Vb13 B_13 VSS 0
Ra14 IN A_14 1400k
Ca14 A_14 VSS 1n
Vb14 B_14 VSS 0
Ra15 IN A_15 1500k
Ca15 A_15 VSS 1n
Vb15 B_15 VSS 0
Ra16 IN A_16 1600k
Ca16 A_16 VSS 1n
Vb16 B_16 VSS 0
Rhi IREF_HI VSS 1meg
Rlo IREF_LO VSS 1meg
Rdd VDD VSS 1meg
.ends cascade16
