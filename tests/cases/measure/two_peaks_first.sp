Two band-passes, the larger at the first resonance
* ---------------------------------------------------------------------------
* two_peaks_first.sp  Peaks near 1000 Hz and 3000 Hz, the first larger
* ---------------------------------------------------------------------------

Vin X 0 dc 0 ac 1
Rlow  X ZL 10k
Llow  ZL 0 0.1
Clow  ZL 0 0.253303u
Rhigh X ZH 10k
Lhigh ZH 0 0.1
Chigh ZH 0 28.1448n

.control
ac dec 100 100 10k
let measure_y = 1.0*v(zl) + 0.8*v(zh)
set measure = peak
.include ../../../benches/measure.inc
if measure_ok = 1
  echo peak_hz = $&measure_peak_hz
end
.endc
.end
