# Wranel cochlea filter bank

Wranel is a 16-stage passive silicon cochlea filter bank on SKY130 (sky130A) with a 16:1 differential tap readout, for the front end of a hearing instrument. Each stage is a basilar-membrane section of two bump-linearised transconductors (`ota`) and a MiM capacitor pair (`mimpair`), joined along a ladder of CMOS fluid resistors. The repository also holds wranel, the Tcl tool that fits the device model, sizes every cell and writes its netlists.

The cells built so far are `ota`, `mimpair` and `section`. Their sizes live in one Tcl dictionary, design/cochlea.tcl, from which lib/wranel/netlist.tcl writes the SPICE schematics and the Magic Tcl generators in layout/ draw the layouts.

wranel is a tclsh program, bin/wranel, with its library in lib/wranel/. Its first command, `bin/wranel fit`, takes kappa, I0 and UT of a unit device at one corner from one ngspice sweep and writes them to tests/cases/fit/DEVICE_CORNER.tcl. doc/fit.rst gives the six committed fits and their checks.

The benches are plain ngspice decks in benches/. The hd3 bench (benches/hd3.sp) measures the section's HD3 at its resonance, and the peak, harmonic and worst-case steps that the benches share live in benches/measure.inc. doc/hd3.rst gives its figures.

## 1 Commands

The commands below build and test the project from its root. CI runs the first two.

| Command     | Result                                                                  |
|-------------|-------------------------------------------------------------------------|
| `make`      | every netlist (build/spice/) and every layout (build/gds/)              |
| `make test` | `signoff run signoff/cochlea.toml`, then every tcltest case             |
| `make mc`   | 300 Monte Carlo samples of each bench at tt, outside CI (build/mc/)     |
| `make fit`  | the six device fits in tests/cases/fit, from `bin/wranel fit`           |

`make test` ends with the line `N passed, N failed`, and fails when sign-off fails or a case fails that tests/misses.txt does not list. `.ci/run` installs what is missing, calls `make test`, and prints signoff/pending and tests/misses.txt.

## 2 Sign-off

The project's sign-off is the `signoff` command, with the configuration signoff/cochlea.toml. It judges DRC, LVS, extraction and the specification in signoff/cochlea.limits.toml, a copy of the locked specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is still listed in signoff/pending, the list of what is unmet or not built yet.

## 3 Tools

The tools below must be on PATH.

| Tool              | Use                                                |
|-------------------|----------------------------------------------------|
| tclsh with tcllib | wranel, netlister, sizing checks, tcltest          |
| ngspice           | benches, and the tests' own simulations            |
| magic             | layout generators, DRC and extraction              |
| netgen            | LVS                                                |
| klayout           | DRC with the kit's deck                            |
| signoff           | sign-off                                           |
| make, patch       | build, planted faults                              |

The sky130A kit must be installed under `$PDK_ROOT` (default /opt/pdk).
