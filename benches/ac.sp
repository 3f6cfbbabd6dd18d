ac bench of the cascade, the velocity of every tap
* ---------------------------------------------------------------------------
* ac.sp  Tap peaks, roll-off at tap 12 and phase at tap 16 of cascade16
* ---------------------------------------------------------------------------
* IN sits at the common mode with a unit AC source. The reference currents
* come from current sources of the testbench at wranel's values, which
* wranel netlist writes to the cascade's bias include with the operating
* point's starting guesses at the ports. Each tap is V(A_k) - V(B_k), all
* 16 read in one AC run from 20 Hz to 40 kHz at 100 points a decade.

.include "$ROOT/build/spice/cascade16_bias.spice"

Vdd VDD 0 {vdd}
Vin IN 0 dc 0.9 ac 1
Ihi 0 IREF_HI {iref_hi}
Ilo 0 IREF_LO {iref_lo}
Xdut IN A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 A_16
+ B_1 B_2 B_3 B_4 B_5 B_6 B_7 B_8 B_9 B_10 B_11 B_12 B_13 B_14 B_15 B_16
+ IREF_HI IREF_LO VDD 0 cascade16

.control

* Only the ports are kept, which keeps every step on the plots quick
save v(in) v(iref_hi) v(iref_lo)
+ v(a_1) v(a_2) v(a_3) v(a_4) v(a_5) v(a_6) v(a_7) v(a_8)
+ v(a_9) v(a_10) v(a_11) v(a_12) v(a_13) v(a_14) v(a_15) v(a_16)
+ v(b_1) v(b_2) v(b_3) v(b_4) v(b_5) v(b_6) v(b_7) v(b_8)
+ v(b_9) v(b_10) v(b_11) v(b_12) v(b_13) v(b_14) v(b_15) v(b_16)

* Every vector that outlives an analysis is made here, in the const plot
let measure_values = vector(16)*0 - 1
let peaks          = vector(16)*0 - 1
let k              = 0
let value          = 0

* Operating point: the bias line's tilt and the apex offset
op
let value = 1000*(v(iref_hi) - v(iref_lo))
echo tilt_mv = $&value
let value = 1000*(v(a_16) - v(in))
echo a16_offset_mv = $&value

* Every tap's peak; the skirt of tap 12 and of tap 16
ac dec 100 20 40k
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let measure_y = v(a_$tap) - v(b_$tap)
  set measure = peak
  .include measure.inc
  if measure_ok = 1
    let peaks[k] = measure_peak_hz
    echo fpk$tap = $&measure_peak_hz
    if k = 11
      set measure = skirt
      .include measure.inc
      if measure_ok = 1
        echo rolloff12_db_oct = $&measure_rolloff
      end
    end
    if k = 15
      set measure = skirt
      .include measure.inc
      if measure_ok = 1
        echo phase16_deg = $&measure_phase
      end
    end
  end
  let k = k + 1
end

* Peak order over the 16 taps
let measure_values = peaks
set measure_name = peak_step_min_pct
set measure = least_step
.include measure.inc

.endc

.end
