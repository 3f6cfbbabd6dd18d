supply bench of cascade16 alone, until the top cell cochlea exists
* ---------------------------------------------------------------------------
* supply.sp  Total supply current at the operating point, idd_ua
* ---------------------------------------------------------------------------
* idd_ua is the current that VDD delivers plus the two reference currents,
* which come from current sources of the testbench at wranel's values, so
* VDD's current holds none of them. IN sits at the common mode. The mux,
* the readout followers and IREF_RD are not here until the top cell is
* built, so the figure lacks their current (about 400 nA in the supply
* budget).

.include "$ROOT/build/spice/cascade16_bias.spice"

Vdd VDD 0 {vdd}
Vin IN 0 dc 0.9
Ihi 0 IREF_HI {iref_hi}
Ilo 0 IREF_LO {iref_lo}
Xdut IN A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 A_16
+ B_1 B_2 B_3 B_4 B_5 B_6 B_7 B_8 B_9 B_10 B_11 B_12 B_13 B_14 B_15 B_16
+ IREF_HI IREF_LO VDD 0 cascade16

.control
save vdd#branch vin#branch
op
let value = -1e6*i(vdd)
echo vdd_ua = $&value
let value = 1e6*(@ihi[dc] + @ilo[dc])
echo iref_ua = $&value
let value = 1e6*(-i(vdd) + @ihi[dc] + @ilo[dc])
echo idd_ua = $&value
let value = -1e12*i(vin)
echo in_pa = $&value
.endc

.end
