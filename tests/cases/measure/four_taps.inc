* ---------------------------------------------------------------------------
* four_taps.inc  Four ideal tanks read as taps in order
* ---------------------------------------------------------------------------
* The case deck sets r1 to r4 and c1 to c4. Each tap is a parallel L C tank
* of 0.1 H driven from X through its own resistor, so it peaks at exactly
* 1/(2 pi sqrt(L C)) with a response symmetric in log f.

Vin X 0 dc 0 ac 1
R1 X Z1 {r1}
L1 Z1 0 0.1
C1 Z1 0 {c1}
R2 X Z2 {r2}
L2 Z2 0 0.1
C2 Z2 0 {c2}
R3 X Z3 {r3}
L3 Z3 0 0.1
C3 Z3 0 {c3}
R4 X Z4 {r4}
L4 Z4 0 0.1
C4 Z4 0 {c4}

.control
let measure_values = vector(4)*0 - 1
let peaks          = vector(4)*0 - 1
let k              = 0

ac dec 100 100 10k
foreach tap 1 2 3 4
  let measure_y = v(z$tap)/v(x)
  set measure = peak
  .include ../../../benches/measure.inc
  if measure_ok = 1
    let peaks[k] = measure_peak_hz
    echo fpk$tap = $&measure_peak_hz
  end
  let k = k + 1
end

let measure_values = peaks
set measure_name = peak_step_min_pct
set measure = least_step
.include ../../../benches/measure.inc
.endc
