Harmonics of a node that the circuit lacks
* ---------------------------------------------------------------------------
* missing_signal.sp  measure_signal names no vector of the run
* ---------------------------------------------------------------------------

Vin X 0 dc 0 sin(0 0.02 1k)
Ry X 0 1k

.control
let measure_f0     = 1000
let measure_settle = 2
let measure_window = 4
let measure_points = 1000
let measure_values = vector(1)*0 - 1
set measure_signal = "v(y)"
set measure = harmonics
.include ../../../benches/measure.inc
if measure_ok = 1
  let measure_values[0] = measure_hd3_pct
end
set measure_name = hd3_pct
set measure = greatest
.include ../../../benches/measure.inc
.endc
.end
