# lull-sizer

lull-sizer is to become a Tcl package that sizes a switched-capacitor mid-rail supply and the three-level switch leg it feeds, proven on one real block in SKY130 at 3.3 V, the three-level output cell `lull_out3` of a sigma-delta class-D stage. You will use it from tclsh 8.6, xschem or Magic 8.3.

`lull_out3` is planned with two parts. `lull_midrail` is a two-phase interleaved 2:1 flying-capacitor converter that makes VDD/2 from a 3.0 V to 3.6 V supply, with its own non-overlap clock and stacked-domain gate drivers. `lull_leg3` is the neutral-point-clamped leg that switches the output between VDD, VDD/2 and 0. The load returns to MID, so the mid rail carries only the signal current.

Today the repository holds the converter `lull_midrail` (its schematic, its layout script, its testbenches and its sign-off configuration) and three commands of the package. `lull::ntf` derives the modulator's loop filter and writes the three-level bitstream for the SNDR testbenches. `lull::sc` sizes the converter from device data of the kit and predicts its figures at every corner, and `lull::compare` holds those predictions against the figures measured on the extracted layout. The commands `lull::leg` and `lull::bench`, the leg and the output cell are not written yet. Each of them is an open item in `signoff/pending`.

## The package

You load the package from tclsh, Magic or xschem by adding the `tcl` folder of the repository to the package path:

```
lappend auto_path /path/to/lull-sizer/tcl
package require lull
lull::ntf -order 2 -a0 0.5 -a1 0.5
```

`lull::ntf` prints H(z) = (2z − 1)/(4(z − 1)²) and NTF(z) = (z − 1)²/(z² − 1.5z + 0.75) as coefficients, writes the 65 536-bit record `build/lull/bits_65536.txt` and stops with an error when its ideal SQNR is below 66 dB (it is 71.11 dB). `tclsh tcl/run.tcl ntf ...` runs it from the shell. The derivation, the options and the output files are in `doc/lull_ntf.rst`.

```
lull::sc -topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1
lull::compare
```

`lull::sc` sizes the switches for 60 Ω at the slow corners, rounded up to whole fingers, and the flying and hold capacitors apart in whole columns for 20 % margin on the MID window, with a charge-flow model of the ladder and the float of the `float_time` row of `signoff/lull.toml` (3.5 ns). For the options above it asks for SA1 and SA2 of 441 µm, SB1 and SB2 of 147 µm, CF 54 units and CH 72 units of 25 µm, because at 3.5 ns the drawn converter (420 µm, 126 µm, CF 54 and CH 36 units, sized with a 1.5 ns float) has less than that margin, which `signoff/pending` lists. It prints the trade of float against CH and area, the hold-up requirement at the lowest supply, the predicted droop, ripple, worst MID deviation, efficiency and no-load current at every corner and an estimate of the area, and writes them to `build/lull/sc.json`. Given sizes (`-cf`, `-ch`, `-wsa1` to `-wsb2`) check a design instead of sizing one. In either mode a predicted deviation or ripple past the limit of the `mid_level` or `ripple` row is printed as a miss, and the command fails after it has written `sc.json`. `-vdd` must be the typical corner's 3.3 V, because the supplies come from the corners of the specification. Its device data are in `tcl/lull/kit/sky130.tcl`, which `make kit` generates from ngspice runs at every corner. `lull::compare` prints each prediction beside the figure measured at the same corner by the last sign-off run, lists every figure more than 20 % off, and fails when such a figure is not listed in `signoff/pending`. It also fails, whatever `signoff/pending` says, when a figure that a row of the sign-off configuration measures has no prediction or no measurement. `make compare` runs both, with the drawn sizes and the wiring of the extracted layout in the predictions. The model, the options and the comparison are in `doc/lull_sc.rst`.

## lull_midrail

| port | meaning |
|---|---|
| VDD | supply, 3.0 V to 3.6 V |
| VSS | ground and substrate tap |
| CLK | 11.2896 MHz converter clock, 0 to VDD, 50 % duty cycle |
| MID | mid-rail output at VDD/2, the load returns here |

The converter has no start-up circuit. It starts from the supply ramp on its own, also with the clock held or the load on MID before the clock runs, and the runs that show it are recorded in `doc/lull_midrail.rst`. Every transistor is a 5 V device (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`), because 3.6 V exceeds the rating of the 1.8 V devices. The flying and hold capacitors are stacked MIM units (`cap_mim_m3_1` under `cap_mim_m3_2`).

The converter is drawn, DRC and LVS clean, and extracted. Its design, sizing, layout and measured figures are in `doc/lull_midrail.rst`, and the review table in `doc/design_review.rst`. After extraction it meets the mid-rail, ripple, start-up and float-time rows at every corner, but its efficiency (56.7 % at tt in the run named in `doc/lull_midrail.rst`) is below the 60 % limit, so that row is open in `signoff/pending` with the reason.

## Getting started

On a fresh machine, from the root of the repository, you need two commands:

```
make run
make test
```

`make run` builds the layout of `lull_midrail` and runs its midlevel testbench at the typical corner (tt, 3.3 V, 27 °C) on the extracted layout, and prints the figures `mid_dev_pct`, `ripple_mv`, `eff_pct` and `float_ns`. It exits non-zero when a row it prints is missed, which today is the efficiency row. `make test` runs the unit tests, the guard-ring rule, the whole sign-off and then `lull::compare` on the sign-off's measurements, and passes while every open item is listed in `signoff/pending`.

## Tools

The project installs none of the EDA tools. It needs:

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | the package (json, math) and the unit tests (tcltest) |
| Magic 8.3 | layout scripts, extraction, the package |
| xschem | the package (a unit test loads it there) |
| Netgen | LVS |
| ngspice 45 | testbenches |
| KLayout | the kit's DRC deck |
| signoff | the sign-off, on this machine as `/usr/local/bin/signoff` |
| Python 3 with numpy | FFT and report scripts, the SQNR of `lull::ntf` |
| make, git, patch, rsync | build, planted faults |

The SKY130 PDK (`sky130A`) must be installed under `$PDK_ROOT`, which defaults to `/opt/pdk`. The CI script `.ci/run` checks every tool, installs make, patch, rsync, git, Tcl, tcllib and numpy from Debian packages when they are missing, and stops with the name of any tool it cannot find.

## Sign-off

The specification is `signoff/lull.limits.toml`, a locked copy that is never edited. `signoff/lull.toml` includes it and lists the cells, testbenches and planted faults. `signoff` is not part of this project and builds nothing, so the layout must be built first, which `make signoff` does for you.

The last line of a run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, one row each with its reason, and CI prints that file at the end of every run. `SIGNOFF FAIL` and `SIGNOFF ERROR` are failures, and a run limited with `--only` ends in `SIGNOFF PARTIAL`, which is no sign-off. The report is written to `build/signoff/lull/report.json`.

While you work on one part, you can run a single group of checks or a single testbench:

```
signoff run signoff/lull.toml --only drc,lvs
signoff sim signoff/lull.toml startup --corner ss_3v0_m40c
```

## Make targets

| target | action |
|---|---|
| `layout` | runs each cell's Magic script in `layout/` and writes `build/gds/CELL.gds` and `build/mag/CELL.mag` |
| `unit` | runs every tcltest suite in `tests/` |
| `signoff` | builds the layout and runs `signoff run signoff/lull.toml` on `JOBS` cores (default: all) |
| `test` | `unit`, `guard`, `signoff`, then `compare` |
| `run` | builds the layout and runs the midlevel testbench at `tt_3v3_27c` |
| `ntf` | writes the short (8192-bit) and the pinned (65 536-bit) record with their UP and DN sources into `build/lull` |
| `sc` | sizes the converter with `lull::sc` and writes its predictions to `build/lull/sc.json` |
| `compare` | runs `lull::sc` on the drawn sizes with the wiring that the last sign-off run extracted, then `lull::compare` on that run's measurements |
| `compare-ripple` | runs the midlevel testbench at every corner and compares the predicted ripple with it (the command of the planted fault `ripple_factor_5`) |
| `kit` | generates the device data `tcl/lull/kit/sky130.tcl` from ngspice runs at every corner of the specification and one Magic extraction, outside CI |
| `guard` | runs the project's guard-ring rule on the built layout |
| `crossings` | runs the midlevel, start-up, tracking and no-load benches once at the crossings of the corners (`signoff/crossings.toml`), outside CI |
| `mismatch` | runs the midlevel and tracking benches with 40 mismatch samples (seed 7) at `tt_3v3_27c`, outside CI |
| `startup-cases` | runs the start-up cases of the converter (held clock, slow ramp, leg load, supply dip) on the extracted layout (`signoff/startup_cases.toml`), outside CI |
| `devices` | runs the DC deck of the switches next to MID at the four CI corners (`signoff/devices.toml`) and prints their fully-on resistance and the drive at ten times it, outside CI |
| `clean` | removes `build/` |

Magic reports an error in a script without failing, so `make layout` reads the log in `build/log/` and fails when the script stopped with an error or did not write both outputs.

## Unit tests

`tests/all.tcl` runs every `tests/*.test` file in its own tclsh and ends with a line such as `12 passed, 0 failed, 0 skipped`. It exits non-zero when a test fails, when a file stops with an error outside a test, and when no test ran. A test that is known to fail carries the constraint `knownMiss`. It still runs, is listed by name at the end as a listed miss, and does not fail the run. Options are passed to tcltest, for example:

```
tclsh tests/all.tcl -file runner.test -match 'runner-2.*'
```

Test inputs written for the project are kept in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`, and the patches of the planted faults in `tests/faults/`.

The tests write only into tcltest's temporary folder. The guard-ring tests build the layout from `layout/` there, so they judge the sources in the tree and never an earlier `build/gds`.

## Repository

| folder | contents |
|---|---|
| `cells/` | SPICE schematics |
| `layout/` | Magic Tcl layout scripts, one per cell, shared procedures in `layout/lib/` |
| `benches/` | ngspice testbenches |
| `tcl/` | the Tcl package `lull` (`tcl/lull`), its device data and their generator (`tcl/lull/kit`), and `tcl/run.tcl`, which runs one of its commands from the shell |
| `checks/` | the layout rule of the project's own (guard ring around the converter) |
| `tests/` | unit tests, their inputs and the planted faults |
| `doc/` | user guide, design records and the design review table |
| `signoff/` | sign-off configuration, locked limits, open items |
| `build/` | everything generated, never committed |
