# Wranel cochlea filter bank

Wranel is a 16-stage passive silicon cochlea filter bank on SKY130 (sky130A) with a 16:1 differential tap readout, for the front end of a hearing instrument. Each stage is a basilar-membrane section of two bump-linearised transconductors (`ota`) and a MiM capacitor pair (`mimpair`), joined along a ladder of CMOS fluid resistors. The repository also holds wranel, the Tcl tool that fits the device model, sizes every cell and writes its netlists.

The cells drawn so far, with DRC, LVS and extraction passing in sign-off, are `ota`, `mimpair`, `section`, the fluid resistor `cres` and the bias-line segment `biasseg` (doc/layout.rst). The `stage` and `cascade16` exist as schematics, which sign-off holds to the specification's rows until they are drawn.

wranel is a tclsh program, bin/wranel, with its library in lib/wranel/. Its commands are listed below. doc/fit.rst gives the committed fits, doc/sizing.rst the sizing rules and the baseline, and doc/predict.rst the predictions, the ideal cascade and the agreement check.

| Command              | Reads                                 | Writes                                         |
|----------------------|---------------------------------------|------------------------------------------------|
| `bin/wranel fit`     | device, corner                        | kappa, I0 and UT in tests/cases/fit/           |
| `bin/wranel characterise` | design/cochlea.tcl, the fits at `--corner` | admittances of the ota and of the fluid resistor with its followers over 1 nA to 316 nA of tail, in tests/cases/characterise/ |
| `bin/wranel parasitics` | build/extracted/section.spice      | the section's wiring capacitance in tests/cases/parasitics/section.tcl |
| `bin/wranel size`    | design/cochlea.tcl, the tt fits, the tt characterisation, the section's wiring | the sizing dictionary build/sizing/cochlea.tcl |
| `bin/wranel netlist` | build/sizing/cochlea.tcl              | one SPICE file a cell in build/spice/, and the testbench values of the cascade and of the cres bench |
| `bin/wranel ideal`   | the sizing, `--stages N`              | roll-off, phase and peak step of the ideal cascade, and with `--spice FILE` its subcircuit |
| `bin/wranel predict` | the sizing, the fits and characterisation at `--corner` | gm and Req at `--ib`, every tap's peak in the `--view` extracted or schematic, or the input levels of 1% and 0.85% HD3 at tap 8 (`dr`) |

checks/agreement.tcl holds wranel's gm, Req and tap peaks within 5% of ngspice on the netlists of build/spice, at 2 nA and 12 nA in both orders, Req also at the sizing's least fluid-resistor bias against 12 nA, and on the 16 taps of the cascade. `make test` runs it, and `make agreement` runs it alone.

design/cochlea.tcl holds only the targets: the tap 1 and tap 16 peaks, the stage count, the linear range, the capacitor budget, Q and alpha. Every size follows from them, and both the netlists and the Magic Tcl generators in layout/ read the one sizing dictionary.

The benches are plain ngspice decks in benches/. The hd3 bench (benches/hd3.sp) measures the section's HD3 at its resonance. The ac bench (benches/ac.sp) reads the velocity of all 16 taps of cascade16 in one AC run, and the supply bench (benches/supply.sp) its supply current, on cascade16 alone until the top cell exists. The cres bench (benches/cres.sp, with benches/cres_post.tcl) measures the fluid resistor at the first and last stage bias: R, its swing with the common mode and the harmonics of its channel current. The dr bench (benches/dr.sp, with benches/dr_post.tcl) finds the input level of 1% HD3 at tap 8 and prints the dynamic range over the tap's noise, and the noise bench (benches/noise.sp, with benches/noise_post.tcl) integrates the noise of all 16 taps. The peak, skirt, harmonic, level-search, worst-case and peak-order steps that the benches share live in benches/measure.inc. doc/hd3.rst, doc/cascade_ac.rst, doc/cres.rst and doc/dr.rst give their figures, and doc/dr.rst also gives the choice of C1 = 2 pF and the bias gates at the crossings that tests/crossings.test holds. tests/studies/tap8_harmonics.tcl is a study outside CI of tap 8's second and third harmonic (doc/cres.rst, section 7).

## 1 Commands

The commands below build and test the project from its root. CI runs the first two.

| Command     | Result                                                                  |
|-------------|-------------------------------------------------------------------------|
| `make`      | the sizing, every netlist (build/spice/) and every layout (build/gds/)  |
| `make test` | the extracted `cres` and `biasseg` (build/extracted/), `signoff run signoff/cochlea.toml`, the agreement check, then every tcltest case |
| `make agreement` | the agreement check alone                                          |
| `make mc`   | 300 Monte Carlo samples of each bench at tt, outside CI (build/mc/), with the rows of signoff/mc.toml |
| `make fit`  | the six device fits in tests/cases/fit, from `bin/wranel fit`           |
| `make characterise` | the characterisations at tt, ss and ff in tests/cases/characterise |
| `make parasitics` | the section's wiring capacitance in tests/cases/parasitics, from its extraction |

`make test` ends with the line `N passed, N failed`, and fails when sign-off fails, the agreement check fails, or a case fails that tests/misses.txt does not list. `.ci/run` installs what is missing, calls `make test`, and prints signoff/pending and tests/misses.txt.

## 2 Sign-off

The project's sign-off is the `signoff` command, with the configuration signoff/cochlea.toml. It judges DRC, LVS, extraction and the specification in signoff/cochlea.limits.toml, a copy of the locked specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is still listed in signoff/pending, the list of what is unmet or not built yet.

## 3 Tools

The tools below must be on PATH.

| Tool              | Use                                                |
|-------------------|----------------------------------------------------|
| tclsh with tcllib | wranel, sizing checks, tcltest                     |
| ngspice           | benches, agreement check and test decks            |
| magic             | layout generators, DRC and extraction              |
| netgen            | LVS                                                |
| klayout           | DRC with the kit's deck                            |
| signoff           | sign-off                                           |
| make, patch       | build, planted faults                              |

The sky130A kit must be installed under `$PDK_ROOT` (default /opt/pdk).
