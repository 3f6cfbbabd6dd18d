Transient that stops part-way at the second bias
* ---------------------------------------------------------------------------
* tran_fails.sp  Second harmonics run aborts, first one is good
* ---------------------------------------------------------------------------
* The second run sets Vend to 2.5 mV, so the root's argument reaches zero at
* 2.5 ms and ngspice stops with a time step too small.

Vin X 0 dc 0 sin(0 0.02 1k)
Vramp T 0 pwl(0 0 10m 10m)
Vend E 0 dc 1
Bsqrt Y 0 v = v(x) + 1m/sqrt(v(e) - v(t))
Ry Y 0 1k

.control
let measure_f0     = 1000
let measure_settle = 2
let measure_window = 4
let measure_points = 1000
let measure_values = vector(2)*0 - 1
set measure_signal = "v(y)"
set measure = harmonics

.include ../../../benches/measure.inc
if measure_ok = 1
  let measure_values[0] = measure_hd3_pct
end
alter vend dc = 0.0025
.include ../../../benches/measure.inc
if measure_ok = 1
  let measure_values[1] = measure_hd3_pct
end

set measure_name = hd3_pct
set measure = greatest
.include ../../../benches/measure.inc
.endc
.end
