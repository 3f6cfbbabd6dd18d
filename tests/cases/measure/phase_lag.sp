Phase lag past 180 deg at the 40 dB point
* ---------------------------------------------------------------------------
* phase_lag.sp  Band-pass tank and two poles at 1000 Hz
* ---------------------------------------------------------------------------
* The phase at the 40 dB point lies under -180 deg, so the lag is only
* right when the phase is unwrapped.

Vin X 0 dc 0 ac 1
Rs X Z 1.26k
Lt Z 0 0.1
Ct Z 0 253.303n

E1 B1 0 Z 0 1
R1 B1 Y1 10k
C1 Y1 0 15.9155n
E2 B2 0 Y1 0 1
R2 B2 Y2 10k
C2 Y2 0 15.9155n

.control
ac dec 100 100 100k
let measure_y = v(y2)/v(x)
set measure = peak
.include ../../../benches/measure.inc
if measure_ok = 1
  echo peak_hz = $&measure_peak_hz
  set measure = skirt
  .include ../../../benches/measure.inc
  if measure_ok = 1
    echo rolloff_db_oct = $&measure_rolloff
    echo phase_deg = $&measure_phase
  end
end
.endc
.end
