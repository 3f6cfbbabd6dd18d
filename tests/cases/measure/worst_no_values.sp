Worst of runs asked with no values vector
* ---------------------------------------------------------------------------
* worst_no_values.sp  measure_values never made, as in a deck that lost it
* ---------------------------------------------------------------------------

Vin X 0 dc 0 ac 1
R1 X 0 1k

.control
op
set measure_name = hd3_pct
set measure = greatest
.include ../../../benches/measure.inc
.endc
.end
