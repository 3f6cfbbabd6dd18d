cres bench of the fluid resistor at the first and last stage bias
* ---------------------------------------------------------------------------
* cres.sp  R, its common-mode swing and the channel harmonics
* ---------------------------------------------------------------------------
* P is driven from one terminal, 20 mV peak at the stage's f0 and at f0/10,
* with N held at the common mode, so the common mode swings 10 mV. Each
* frequency takes four transients: the drive at both signs, each with a
* probe of +1 mV on P and -1 mV on N at both signs. The probe leaves the
* common mode where it is, so a static error of the bias gates is not
* counted twice. benches/cres_post.tcl reads the traces of (i_P - i_N)/2
* and prints the swing and the harmonics.

.include "$ROOT/build/spice/cres_bias.spice"
* VB comes from the reference Iref of the include

Vdd VDD 0 {vdd}
Vp P 0 dc 0.9 sin(0.9 0 1k)
Vn N 0 dc 0.9
Xdut P N T VB VDD 0 cres
Xfollow_p P T T VB VDD 0 ota
Xfollow_n N T T VB VDD 0 ota

* T starts at the common mode, since the nfet pair's p-well on T would
* forward-bias its junctions to P and N from a high start
.nodeset v(T)=0.9 v(VB)=0.4

.control

let amplitude  = 0.02
let probe      = 0.001
let points     = 256
let periods    = 5
let stage_amps = vector(2)
let stage_f0   = vector(2)
let stage_amps[0] = ref_first
let stage_amps[1] = ref_last
let stage_f0[0]   = f0_first
let stage_f0[1]   = f0_last
let ohms       = vector(2)*0 - 1
let margins    = vector(2)*0 - 1
let bias       = 0
let value      = 0
let hertz      = 0
let tstep      = 0
let tstop      = 0
let offset     = 0
let drive      = 0

foreach stage s1 s16
  let value = stage_amps[bias]
  alter @iref[dc] = $&value

* R from the probe at DC
  alter @vp[dc] = 0.901
  alter @vn[dc] = 0.899
  op
  let value = (vn#branch - vp#branch)/2
  alter @vp[dc] = 0.899
  alter @vn[dc] = 0.901
  op
  let value = value - (vn#branch - vp#branch)/2
  if value > 0
    let ohms[bias] = 0.004/value
    let value = 1e-6*ohms[bias]
    echo r_{$stage}_mohm = $&value
  else
    echo Error: cres bench: the probe at $stage moves no current
  end
  let value = v(xdut.gn)
  echo gn_{$stage}_v = $&value
  let value = v(xdut.gp)
  echo gp_{$stage}_v = $&value
  let value = 1000*(v(vdd) - v(xdut.gn))
  if 1000*v(xdut.gp) < value
    let value = 1000*v(xdut.gp)
  end
  let margins[bias] = value
  echo gate_margin_{$stage}_mv = $&value

* Four transients at f0 and at f0/10
  foreach frequency f0 f10
    let hertz = stage_f0[bias]
    strcmp low $frequency f10
    if $low = 0
      let hertz = hertz/10
    end
    let tstep = 1/(hertz*points)
    let tstop = periods/hertz
    foreach sign p m
      let drive = amplitude
      strcmp negative $sign m
      if $negative = 0
        let drive = -amplitude
      end
      foreach side p m
        let offset = probe
        strcmp below $side m
        if $below = 0
          let offset = -probe
        end
        let value = 0.9 - offset
        alter @vn[dc] = $&value
        let offset = 0.9 + offset
        alter @vp[dc] = $&offset
        alter @vp[sin] = [ $&offset $&drive $&hertz ]
        tran $&tstep $&tstop 0 $&tstep
        let value = time[length(time) - 1]
        if value < tstop - tstep/2
          echo Error: cres bench: the transient at $stage $frequency stopped at $&value s
        end
        let current = (vn#branch - vp#branch)/2
        linearize current
        wrdata cres_{$stage}_{$frequency}_{$sign}_{$side}.txt current
      end
    end
  end
  let bias = bias + 1
end

* Least margin of the bias gates to the rails
let value = vecmin(margins)
echo gate_margin_mv = $&value

.endc

.end
