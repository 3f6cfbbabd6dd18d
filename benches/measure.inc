* ---------------------------------------------------------------------------
* measure.inc  Peak, harmonic and worst-case steps of the benches
* ---------------------------------------------------------------------------
* Included inside a .control block. The variable measure names the step.
* Inputs and results are vectors of the const plot, which every plot sees,
* so the deck makes its inputs before its first analysis. The steps are:
*   peak       measure_y over frequency, from the current ac plot
*   harmonics  runs its own transient and reads $measure_signal over time
*   greatest   prints $measure_name = the largest of measure_values
* A step that fails prints an Error line, and leaves measure_ok at 0 and
* its results at -1.

* ---------------------------------------------------------------------------
* Peak: global maximum in dB, refined by a parabola in log frequency
* ---------------------------------------------------------------------------

strcmp measure_not $measure peak
if $measure_not = 0
  set measure_plot = $curplot
  setplot const
  let measure_ok = 0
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
    else
      echo Error: peak step: the three highest points are flat
    end
  end
end

* ---------------------------------------------------------------------------
* Harmonics: transient at measure_f0, Hann-windowed DFT at its end
* ---------------------------------------------------------------------------
* The transient runs measure_settle periods and then measure_window periods
* with measure_points samples a period, put on an even grid by linearize.
* ngspice passes a number to a command with six digits only, so the window
* can't be held to whole periods exactly. The Hann window keeps the leakage
* of that last part-sample far below the third harmonic.

strcmp measure_not $measure harmonics
if $measure_not = 0
  set measure_plot = $curplot
  setplot const
  let measure_ok = 0
  let measure_hd3_pct = -1
  let measure_fund = -1
  let measure_step = 1/(measure_f0*measure_points)
  let measure_stop = (measure_settle + measure_window)/measure_f0
  setplot $measure_plot
  tran $&measure_step $&measure_stop 0 $&measure_step
  strcmp measure_same $curplot $measure_plot
  if $measure_same = 0
    echo Error: harmonics step: the transient made no plot
  else
    let measure_time = time
    let measure_end = measure_time[length(measure_time) - 1]
    if measure_end < measure_stop - measure_step/2
      echo Error: harmonics step: the transient stopped at $&measure_end s of $&measure_stop s
    else
      let measure_y = $measure_signal
      linearize measure_y
      let measure_h1 = -1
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
        let measure_ok = 1
      else
        echo Error: harmonics step: $measure_signal has no fundamental
      end
    end
  end
end

* ---------------------------------------------------------------------------
* Greatest: the worst of several runs, printed only when every run gave one
* ---------------------------------------------------------------------------

strcmp measure_not $measure greatest
if $measure_not = 0
  if vecmin(measure_values) < 0
    echo Error: greatest step: $measure_name lacks a figure from one of its runs
  else
    let measure_largest = vecmax(measure_values)
    echo $measure_name = $&measure_largest
  end
end
