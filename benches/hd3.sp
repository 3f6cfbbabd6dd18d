hd3 bench of the section
* ---------------------------------------------------------------------------
* hd3.sp  Section HD3 at its resonance, at two stage biases
* ---------------------------------------------------------------------------
* The tail currents of the first and last stage come from the sizing, which
* wranel netlist writes to the section's bias include.

.include "$ROOT/build/spice/section_bias.spice"

Vdd VDD 0 {vdd}

* Bias reference of the testbench: one diode-connected unit of the tail,
* which holds two units, so the reference carries half the tail current
Iref VDD VB {tail_first/2}
Xref VB VB 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=4.0

Vin A 0 dc 0.9 ac 1 sin(0.9 0 1k)
Xdut A B E VB VDD 0 section

.control

* Every vector that outlives an analysis is made here, in the const plot
let measure_f0     = 0
let measure_settle = 6
let measure_window = 2
let measure_points = 400
let measure_values = vector(2)
let tail_amps      = vector(2)
let levels         = vector(2)
let peak_hz        = vector(2)*0 - 1
let hd3_20mv       = vector(2)*0 - 1
let hd3_29mv       = vector(2)*0 - 1
let bias           = 0
let level          = 0
let reference      = 0
let amplitude      = 0
let value          = 0
set measure_signal = "v(a)-v(b)"

* Tail currents of stage 1 and stage 16 of the sizing
let tail_amps[0] = tail_first
let tail_amps[1] = tail_last
let levels[0]    = 0.02
let levels[1]    = 0.0292

while bias < 2
  let reference = tail_amps[bias]/2
  alter @iref[dc] = $&reference

* velocity peak
  ac dec 100 100 100k
  let measure_y = (v(a) - v(b))/v(a)
  set measure = peak
  .include measure.inc
  if measure_ok = 1
    let peak_hz[bias] = measure_peak_hz
    let measure_f0 = measure_peak_hz

* HD3 at 20 mV and 29.2 mV peak
    let level = 0
    while level < 2
      let amplitude = levels[level]
      alter @vin[sin] = [ 0.9 $&amplitude $&measure_f0 ]
      set measure = harmonics
      .include measure.inc
      if measure_ok = 1
        if level = 0
          let hd3_20mv[bias] = measure_hd3_pct
        else
          let hd3_29mv[bias] = measure_hd3_pct
        end
      end
      let level = level + 1
    end
  end
  let bias = bias + 1
end

* Figures at each bias, printed only where they were measured
let bias = 0
foreach stage stage1 stage16
  let value = peak_hz[bias]
  if value > 0
    echo f0_{$stage}_hz = $&value
  end
  let value = hd3_20mv[bias]
  if value >= 0
    echo hd3_20mv_{$stage}_pct = $&value
  end
  let value = hd3_29mv[bias]
  if value >= 0
    echo hd3_29mv_{$stage}_pct = $&value
  end
  let bias = bias + 1
end

* Worst of the two biases
let measure_values = hd3_20mv
set measure_name = hd3_20mv_pct
set measure = greatest
.include measure.inc
let measure_values = hd3_29mv
set measure_name = hd3_29mv_pct
.include measure.inc

.endc

.end
