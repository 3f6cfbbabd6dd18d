* ---------------------------------------------------------------------------
* two_biases.inc  Ideal band-pass and two polynomial elements
* ---------------------------------------------------------------------------
* The case deck sets a_first and a_second, the cubic coefficients of the
* elements read at the first and the second bias. The band-pass peaks at
* 1/(2 pi sqrt(L C)) = 1000.0 Hz.

Vin X 0 dc 0 ac 1 sin(0 0.02 1k)
Rs X Z 1k
Lp Z 0 0.1
Cp Z 0 0.253303u

* y = x + a x^3, written as products since ngspice's ^ drops the sign
Bfirst  YF 0 v = v(x) + a_first*v(x)*v(x)*v(x)
Bsecond YS 0 v = v(x) + a_second*v(x)*v(x)*v(x)
Rfirst  YF 0 1k
Rsecond YS 0 1k

.control
let measure_f0     = 0
let measure_settle = 2
let measure_window = 4
let measure_points = 1000
let measure_values = vector(2)*0 - 1

ac dec 100 100 10k
let measure_y = v(z)/v(x)
set measure = peak
.include ../../../benches/measure.inc
if measure_ok = 1
  echo peak_hz = $&measure_peak_hz
  let measure_f0 = measure_peak_hz
  alter @vin[sin] = [ 0 0.02 $&measure_f0 ]

  set measure_signal = "v(yf)"
  set measure = harmonics
  .include ../../../benches/measure.inc
  if measure_ok = 1
    let measure_values[0] = measure_hd3_pct
    echo hd3_first_pct = $&measure_hd3_pct
  end

  set measure_signal = "v(ys)"
  .include ../../../benches/measure.inc
  if measure_ok = 1
    let measure_values[1] = measure_hd3_pct
    echo hd3_second_pct = $&measure_hd3_pct
  end
end

set measure_name = hd3_pct
set measure = greatest
.include ../../../benches/measure.inc
.endc
