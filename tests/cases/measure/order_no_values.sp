Peak order asked with no peaks vector
* ---------------------------------------------------------------------------
* order_no_values.sp  measure_values never made, as in a deck that lost it
* ---------------------------------------------------------------------------

Vin X 0 dc 0 ac 1
R1 X Z1 620
L1 Z1 0 0.1
C1 Z1 0 253.303n

.control
ac dec 100 100 10k
set measure_name = peak_step_min_pct
set measure = least_step
.include ../../../benches/measure.inc
.endc
.end
