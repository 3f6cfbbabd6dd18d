dr bench of the cascade, dynamic range at tap 8
* ---------------------------------------------------------------------------
* dr.sp  Tap 8 peak, noise and the input level of 1% HD3
* ---------------------------------------------------------------------------
* IN sits at the common mode and the references come from the testbench
* values, as in the ac bench. An AC run finds tap 8's peak, .noise writes
* the tap's noise spectrum, and the level step of benches/measure.inc
* runs transients at the peak from dr_level, the level that wranel
* predicts, until one reads between 0.7% and 1% HD3. benches/dr_post.tcl
* integrates the noise and prints dr8_db.

.include "$ROOT/build/spice/cascade16_bias.spice"

Vdd VDD 0 {vdd}
Vin IN 0 dc 0.9 ac 1 sin(0.9 0 1k)
Ihi 0 IREF_HI {iref_hi}
Ilo 0 IREF_LO {iref_lo}
Xdut IN A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 A_16
+ B_1 B_2 B_3 B_4 B_5 B_6 B_7 B_8 B_9 B_10 B_11 B_12 B_13 B_14 B_15 B_16
+ IREF_HI IREF_LO VDD 0 cascade16

.control

* Every vector that outlives an analysis is made here, in the const plot
let measure_offset     = 0.9
let measure_level      = dr_level
let measure_level_most = 0.8
let measure_f0         = 0
let value              = 0

* At the 1% level the tap's HD3 settles within 0.003 points after 4
* periods. A Hann window of 2 periods keeps the tap's second harmonic, of
* about 2.4%, out of the third's bin, where one period reads it as 2.04%
* HD3. 64 points a period read 0.960% where 100 read 0.962% and 200 read
* 0.983%, so the coarse grid moves the level by under 1%.
let measure_settle     = 4
let measure_window     = 2
let measure_points     = 64
set measure_source = vin
set measure_signal = "v(a_8)-v(b_8)"

* Tap 8 peak
save v(in) v(a_8) v(b_8)
ac dec 100 300 10k
let measure_y = v(a_8) - v(b_8)
set measure = peak
.include measure.inc
if measure_ok = 1
  let measure_f0 = measure_peak_hz
  echo fpk8 = $&measure_f0
end

* Noise of tap 8, with the sparse solver since KLU runs no .noise, and
* the noise bench's 20 points a decade. The save list is dropped, which
* would leave .noise no data, and the old plots with it, so that the
* spectrum read is this sweep's.
delete all
destroy all
option sparse
noise v(a_8,b_8) vin dec 20 100 10k
strcmp measure_not $curplot noise2
if $measure_not = 0
  setplot noise1
  if length(onoise_spectrum) = 41
    wrdata noise_tap8.txt onoise_spectrum
  else
    echo Error: dr bench: the noise spectrum is not 41 points long
  end
else
  echo Error: dr bench: the noise sweep left plot $curplot in place of noise2
end
option klu

* Level of 1% HD3 at the peak
if measure_f0 > 0
  option noinit
  save v(in) v(a_8) v(b_8)
  set measure = level
  .include measure.inc
  echo transients8 = $&measure_transients
  if measure_ok = 1
    let value = 1000*measure_level_v
    echo level8_mv = $&value
    let value = 1000*measure_fund
    echo tap8_mv = $&value
    echo hd3_8_pct = $&measure_hd3_pct
    echo level_v = $&measure_level_v > dr_tap8.txt
    echo fund_v = $&measure_fund >> dr_tap8.txt
    echo hd3_pct = $&measure_hd3_pct >> dr_tap8.txt
  end
end

.endc

.end
