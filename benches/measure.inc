* ---------------------------------------------------------------------------
* measure.inc  Peak, harmonic and worst-case steps of the benches
* ---------------------------------------------------------------------------
* Included inside a .control block. The variable measure names the step.
* Inputs and results are vectors of the const plot, which every plot sees,
* so the deck makes its inputs before its first analysis. The steps are:
*   peak       measure_y over frequency, from the current ac plot
*   skirt      the high side of the peak that the peak step found last, on
*              the same measure_y and plot: roll-off from 10 dB to 40 dB
*              under the peak, and the phase lag from the sweep's first
*              point to the point 40 dB under the peak
*   harmonics  runs its own transient and reads $measure_signal over time
*   level      runs up to four such transients, moving the source's level
*              until HD3 reads between 0.7% and 1%
*   greatest   prints $measure_name = the largest of measure_values
*   least_step prints $measure_name = the least of 100 (f_k/f_(k+1) - 1)
*              over the peaks measure_values, in tap order
* A step that fails prints an Error line, and leaves measure_ok at 0 and
* its results at -1. Each test passes on a true condition, because ngspice
* takes an if on a missing vector as false.

* ---------------------------------------------------------------------------
* Peak: global maximum in dB, refined by a parabola in log frequency
* ---------------------------------------------------------------------------

strcmp measure_not $measure peak
if $measure_not = 0
  set measure_plot = $curplot
  setplot const
  let measure_ok = 0
  let measure_peaked = 0
  let measure_peak_hz = -1
  let measure_peak_db = -1
  setplot $measure_plot
  let measure_db = db(measure_y)
  let measure_x = log10(real(frequency))
  let measure_n = length(measure_db)
* First index of the maximum, in vector form because a loop over the
* points of a large circuit's plot takes seconds a tap
  let measure_top = vecmin((1 - (measure_db ge vecmax(measure_db)))*measure_n + vector(measure_n))
  if measure_top = 0 or measure_top = measure_n - 1
    echo Error: peak step: the maximum lies at the edge of the sweep
  else
    let measure_u0 = measure_x[measure_top - 1] - measure_x[measure_top]
    let measure_u2 = measure_x[measure_top + 1] - measure_x[measure_top]
    let measure_d0 = measure_db[measure_top - 1] - measure_db[measure_top]
    let measure_d2 = measure_db[measure_top + 1] - measure_db[measure_top]
    let measure_a = (measure_d0*measure_u2 - measure_d2*measure_u0)/(measure_u0*measure_u2*(measure_u0 - measure_u2))
    let measure_b = (measure_d0 - measure_a*measure_u0*measure_u0)/measure_u0
    if measure_a < 0
      let measure_shift = -measure_b/(2*measure_a)
      let measure_peak_hz = 10^(measure_x[measure_top] + measure_shift)
      let measure_peak_db = measure_db[measure_top] - measure_b*measure_b/(4*measure_a)
      let measure_ok = 1
      let measure_peaked = 1
    else
      echo Error: peak step: the three highest points are flat
    end
  end
end

* ---------------------------------------------------------------------------
* Skirt: roll-off and phase lag on the high side of the last peak
* ---------------------------------------------------------------------------
* Each crossing is the first point above the peak's index at or under the
* level, interpolated in log f from the point before it by the fraction of
* the dB step; the phase is interpolated by the same fraction. The phase is
* unwrapped by cph, each step taken as the least, and a step of more than
* 90 deg up to the 40 dB point means the grid is too coarse to tell a lag
* from a lead. A sweep with no point 40 dB under the peak gives no figure.

strcmp measure_not $measure skirt
if $measure_not = 0
  set measure_plot = $curplot
  setplot const
  let measure_ok = 0
  let measure_rolloff = -1
  let measure_phase = -1
  setplot $measure_plot
  if measure_peaked = 1
    let measure_index = vector(measure_n)
    let measure_upper = measure_peak_db - 10
    let measure_lower = measure_peak_db - 40
    let measure_on = (measure_db le measure_upper)*(measure_index gt measure_top)
    let measure_at10 = vecmin(measure_on*measure_index + (1 - measure_on)*measure_n)
    let measure_on = (measure_db le measure_lower)*(measure_index gt measure_top)
    let measure_at40 = vecmin(measure_on*measure_index + (1 - measure_on)*measure_n)
    if measure_db[measure_top] gt measure_upper
      if measure_at40 lt measure_n
        let measure_f10 = (measure_db[measure_at10 - 1] - measure_upper)/(measure_db[measure_at10 - 1] - measure_db[measure_at10])
        let measure_x10 = measure_x[measure_at10 - 1] + measure_f10*(measure_x[measure_at10] - measure_x[measure_at10 - 1])
        let measure_f40 = (measure_db[measure_at40 - 1] - measure_lower)/(measure_db[measure_at40 - 1] - measure_db[measure_at40])
        let measure_x40 = measure_x[measure_at40 - 1] + measure_f40*(measure_x[measure_at40] - measure_x[measure_at40 - 1])
        let measure_angle = cph(measure_y)*180/pi
        let measure_turn = measure_angle[1,measure_at40] - measure_angle[0,measure_at40 - 1]
        if vecmax(abs(measure_turn)) le 90
          let measure_rolloff = 30*log10(2)/(measure_x40 - measure_x10)
          let measure_phase = measure_angle[0] - measure_angle[measure_at40 - 1] - measure_f40*(measure_angle[measure_at40] - measure_angle[measure_at40 - 1])
          let measure_ok = 1
        else
          echo Error: skirt step: the phase moves over 90 deg between two points
        end
      else
        echo Error: skirt step: no point 40 dB under the peak inside the sweep
      end
    else
      echo Error: skirt step: the highest point lies 10 dB or more under the peak's parabola
    end
  else
    echo Error: skirt step: no peak step found a peak before it
  end
end

* ---------------------------------------------------------------------------
* Harmonics and level: transients at measure_f0, Hann-windowed DFT
* ---------------------------------------------------------------------------
* Each transient runs measure_settle periods and then measure_window periods
* with measure_points samples a period, put on an even grid by linearize.
* ngspice passes a number to a command with six digits only, so the window
* can't be held to whole periods exactly. The Hann window keeps the leakage
* of that last part-sample far below the third harmonic.
*
* The harmonics step runs one transient as the circuit stands. The level
* step searches the sine amplitude of the source $measure_source (offset
* measure_offset) for HD3 between 0.7% and 1%, from measure_level, in at
* most 4 transients and never above measure_level_most. A level counts only
* where its own transient reads 1% or less; the search stops at the first
* counted level that reads 0.7% or more, and prints an Error line and no
* level when none does. Each move aims at 0.85%, the middle of the window
* in log: by HD3 growing as the square of the level from a single side, and
* by the power law through the highest counted level and the lowest level
* over 1% once both are known, so the move never leaves that bracket. The
* results are measure_level_v, measure_fund and measure_hd3_pct of the
* counted level, and measure_transients.

strcmp measure_single $measure harmonics
strcmp measure_search $measure level
if $measure_single = 0 or $measure_search = 0
  set measure_plot = $curplot
  setplot const
  let measure_ok = 0
  let measure_hd3_pct = -1
  let measure_fund = -1
  let measure_step = 1/(measure_f0*measure_points)
  let measure_stop = (measure_settle + measure_window)/measure_f0
  let measure_more = 1
  let measure_transients = 0
  if $measure_search = 0
    let measure_rounds = 4
    let measure_floor = 0.7
    let measure_ceiling = 1
    let measure_aim = 0.85
    let measure_level_v = -1
    let measure_try = measure_level
    let measure_low = -1
    let measure_low_hd3 = -1
    let measure_high = -1
    let measure_high_hd3 = -1
    if measure_level gt 0 and measure_level le measure_level_most
      let measure_more = 1
    else
      echo Error: level step: the first level $&measure_level V is not above 0 and at most $&measure_level_most V
      let measure_more = 0
    end
  end
  setplot $measure_plot
  while measure_more = 1
    let measure_read = 0
    if $measure_search = 0
      alter @{$measure_source}[sin] = [ $&measure_offset $&measure_try $&measure_f0 ]
    end
    tran $&measure_step $&measure_stop 0 $&measure_step
    let measure_transients = measure_transients + 1
    strcmp measure_same $curplot $measure_plot
    if $measure_same = 0
      echo Error: harmonics step: the transient made no plot
    else
      set measure_plot = $curplot
      let measure_time = time
      let measure_end = measure_time[length(measure_time) - 1]
      if measure_end < measure_stop - measure_step/2
        echo Error: harmonics step: the transient stopped at $&measure_end s of $&measure_stop s
      else
        let measure_y = $measure_signal
        linearize measure_y
        let measure_dt = time[1] - time[0]
        let measure_span = floor(measure_window/(measure_f0*measure_dt) + 0.5)
        let measure_last = length(time) - 1
        let measure_first = measure_last - measure_span + 1
        let measure_seg = measure_y[measure_first,measure_last]
        let measure_phase = 2*pi*measure_f0*time[measure_first,measure_last]
        let measure_hann = 0.5 - 0.5*cos(2*pi*vector(measure_span)/measure_span)
        let measure_w = measure_seg*measure_hann
        let measure_c1 = mean(measure_w*cos(measure_phase))
        let measure_s1 = mean(measure_w*sin(measure_phase))
        let measure_c3 = mean(measure_w*cos(3*measure_phase))
        let measure_s3 = mean(measure_w*sin(3*measure_phase))
        let measure_h1 = 2*sqrt(measure_c1*measure_c1 + measure_s1*measure_s1)/mean(measure_hann)
        let measure_h3 = 2*sqrt(measure_c3*measure_c3 + measure_s3*measure_s3)/mean(measure_hann)
        if measure_h1 > 0
          let measure_fund = measure_h1
          let measure_hd3_pct = 100*measure_h3/measure_h1
          let measure_read = 1
        else
          echo Error: harmonics step: $measure_signal has no fundamental
        end
      end
    end
    let measure_more = 0
    if measure_read = 1 and $measure_single = 0
      let measure_ok = 1
    end

* Level search: count the reading, stop inside the window, else move
    if measure_read = 1 and $measure_search = 0
      if measure_hd3_pct le measure_ceiling
        if measure_try gt measure_low
          let measure_low = measure_try
          let measure_low_hd3 = measure_hd3_pct
        end
        if measure_hd3_pct ge measure_floor
          let measure_ok = 1
          let measure_level_v = measure_try
        end
      else
        if measure_high lt 0 or measure_try lt measure_high
          let measure_high = measure_try
          let measure_high_hd3 = measure_hd3_pct
        end
      end
      if measure_ok = 0
        if measure_low gt 0 and measure_high gt 0
          let measure_next = sqrt(measure_low*measure_high)
          if measure_low_hd3 gt 0
            let measure_slope = ln(measure_high_hd3/measure_low_hd3)/ln(measure_high/measure_low)
            if measure_slope gt 0
              let measure_next = measure_low*exp(ln(measure_aim/measure_low_hd3)/measure_slope)
            end
          end
          if measure_next le measure_low or measure_next ge measure_high
            let measure_next = sqrt(measure_low*measure_high)
          end
        else
          let measure_next = 2*measure_try
          if measure_hd3_pct gt 0
            let measure_next = measure_try*sqrt(measure_aim/measure_hd3_pct)
          end
          if measure_next gt measure_level_most
            let measure_next = measure_level_most
          end
        end
        if measure_transients ge measure_rounds or measure_next = measure_try
          echo Error: level step: no counted level read $&measure_floor% to $&measure_ceiling% HD3 in $&measure_transients transients
        else
          let measure_try = measure_next
          let measure_more = 1
        end
      end
    end
  end

* The search stops on its counted level, whose reading stands
  if $measure_search = 0 and measure_ok = 0
    let measure_hd3_pct = -1
    let measure_fund = -1
  end
end

* ---------------------------------------------------------------------------
* Greatest: the worst of several runs, printed only when every run gave one
* ---------------------------------------------------------------------------

strcmp measure_not $measure greatest
if $measure_not = 0
  if vecmin(measure_values) ge 0
    let measure_largest = vecmax(measure_values)
    echo $measure_name = $&measure_largest
  else
    echo Error: greatest step: $measure_name lacks a figure from one of its runs
  end
end

* ---------------------------------------------------------------------------
* Least step: the peak order, printed only when every tap gave a peak
* ---------------------------------------------------------------------------

strcmp measure_not $measure least_step
if $measure_not = 0
  if length(measure_values) ge 2
    if vecmin(measure_values) gt 0
      let measure_last = length(measure_values) - 1
      let measure_steps = 100*(measure_values[0,measure_last - 1]/measure_values[1,measure_last] - 1)
      let measure_least = vecmin(measure_steps)
      echo $measure_name = $&measure_least
    else
      echo Error: least step: $measure_name lacks the peak of one of its taps
    end
  else
    echo Error: least step: $measure_name needs two or more peaks
  end
end
