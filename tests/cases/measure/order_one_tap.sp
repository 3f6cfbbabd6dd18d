Peak order asked of a single tap
* ---------------------------------------------------------------------------
* order_one_tap.sp  One tank at 1000 Hz, so no step
* ---------------------------------------------------------------------------

Vin X 0 dc 0 ac 1
R1 X Z1 620
L1 Z1 0 0.1
C1 Z1 0 253.303n

.control
let measure_values = vector(1)*0 - 1
ac dec 100 100 10k
let measure_y = v(z1)/v(x)
set measure = peak
.include ../../../benches/measure.inc
if measure_ok = 1
  let measure_values[0] = measure_peak_hz
  echo fpk1 = $&measure_peak_hz
end
set measure_name = peak_step_min_pct
set measure = least_step
.include ../../../benches/measure.inc
.endc
.end
