DC transfer of one ota at the hd3 bench's two biases
* ---------------------------------------------------------------------------
* ota_transfer.sp  Output current against input difference
* ---------------------------------------------------------------------------
* The output is held at the section's 0.9 V. The reference is that of the
* hd3 bench, one diode-connected tail unit at half the tail current.

Vdd VDD 0 {vdd}
Iref VDD VB 18n
Xref VB VB 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=4.0

Vcm INN 0 0.9
Vd INP INN 0
Vout OUT 0 0.9
Xota INP INN OUT VB VDD 0 ota

.control
dc vd -0.05 0.05 0.0001
wrdata transfer_stage1.txt i(vout)
alter @iref[dc] = 1.6n
dc vd -0.05 0.05 0.0001
wrdata transfer_stage16.txt i(vout)
.endc

.end
