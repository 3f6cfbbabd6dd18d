noise bench of the cascade, the velocity noise of every tap
* ---------------------------------------------------------------------------
* noise.sp  Output noise spectrum of each tap of cascade16
* ---------------------------------------------------------------------------
* The sources and the instance are those of the ac bench. Each tap's
* output V(A_k) - V(B_k) takes a .noise sweep of its own from 100 Hz to
* 10 kHz, and its spectrum is written to noise_tapK.txt for
* benches/noise_post.tcl, which integrates it.

.include "$ROOT/build/spice/cascade16_bias.spice"

Vdd VDD 0 {vdd}
Vin IN 0 dc 0.9 ac 1
Ihi 0 IREF_HI {iref_hi}
Ilo 0 IREF_LO {iref_lo}
Xdut IN A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 A_16
+ B_1 B_2 B_3 B_4 B_5 B_6 B_7 B_8 B_9 B_10 B_11 B_12 B_13 B_14 B_15 B_16
+ IREF_HI IREF_LO VDD 0 cascade16

.control

* The bias include selects KLU, which ngspice 45 cannot run .noise with.
* No save list is given, because a partial one leaves .noise no data.
option sparse

* 20 a decade, the least of 10, 20, 50 within 0.5% of 200 at tap 8 at tt (10 reads -0.51%, 20 -0.13%)
set decade = 20

* One sweep a tap
* Every plot is destroyed before each sweep, so a sweep that succeeds
* leaves exactly noise1 (its spectrum) and noise2 (its integral), and a
* tap's file can never take an older tap's spectrum.
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  destroy all
  noise v(a_$tap,b_$tap) vin dec $decade 100 10k
  strcmp fresh $curplot noise2
  if $fresh = 0
    setplot noise1
    if length(onoise_spectrum) = 2*$decade + 1
      wrdata noise_tap{$tap}.txt onoise_spectrum
    else
      echo Error: noise bench: the spectrum of tap $tap is not 2*$decade + 1 points long
    end
  else
    echo Error: noise bench: the sweep of tap $tap left plot $curplot in place of noise2
  end
end

.endc

.end
