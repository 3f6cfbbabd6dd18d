* ---------------------------------------------------------------------------
* level.inc  Known-HD3 elements for the level step
* ---------------------------------------------------------------------------
* The case deck sets start (the first level, V peak), and either a plain
* cubic y = x + k x^3 (cubic = 1, coefficient k) or, with cubic = 0, an
* element whose HD3 does not follow the level: y = x + c x^3/P^2, where P
* is the input's peak, held on Cpk. Its HD3 is c/(4 + 3c) at every level,
* with c = c_low up to the peak thr and c_high above it.

Vin X 0 dc 0 sin(0 0.1 1k)

* input peak
Bpk 0 PK i = 1m*max(v(x) - v(pk), 0)
Cpk PK 0 1n

* cubic coefficient of the element
Bc C 0 v = cubic*k + (1 - cubic)*(c_low + (c_high - c_low)*0.5*(1 + tanh((v(pk) - thr)/1u)))/(max(v(pk), 1m)*max(v(pk), 1m))
Rc C 0 1k

* y = x + coefficient x^3, written as products since ngspice's ^ drops the sign
By Y 0 v = v(x) + v(c)*v(x)*v(x)*v(x)
Ry Y 0 1k

.control
let measure_f0         = 1000
let measure_settle     = 2
let measure_window     = 2
let measure_points     = 200
let measure_offset     = 0
let measure_level      = start
let measure_level_most = 0.8
set measure_source = vin
set measure_signal = "v(y)"
set measure = level
.include ../../../benches/measure.inc
if measure_ok = 1
  echo level_v = $&measure_level_v
  echo fund_v = $&measure_fund
  echo hd3_pct = $&measure_hd3_pct
end
echo transients = $&measure_transients
.endc
