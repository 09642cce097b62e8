# drive-compass

drive-compass is a sizing tool for SiGe HBT driver stages on the IHP SG13G2 open kit, and a proving block designed with it. The tool, written in Tcl, tells from first principles whether a driver stage should be common-emitter (CE), common-base (CB) or a cascode. The proving block, `driver_2g4`, is a 2.4 GHz differential cascode driver signed off after extraction over corners, 0 to 85 C and mismatch.

This release holds the tool's two-port algebra, gain invariants, HBT models and breakdown rule, with the `drive-compass compare` command, and the first central cell of the block, `cascode_pair`, taken from schematic through a Magic layout to sign-off. Everything else of the plan is listed in `signoff/pending`.

## Quick start

You need two commands.

| command | what it does |
| --- | --- |
| `make run` | compares CE and CB on the example element set, prints the table and the crossing frequency, and writes the plot `build/run/compare/compare.png` |
| `make test` | builds every netlist and layout from source, runs the project's layout rules, the Tcl and Python tests and `signoff run` whole, and prints `signoff/pending` |

`make run` installs gnuplot from Debian when it is missing, and `make test` also installs pytest and scikit-rf for `$PYTHON_EXE`. CI runs `.ci/run`, which calls `make test`.

## What the machine must have

| tool | used for |
| --- | --- |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, the npn13G2 cell, the Magic and KLayout set-up |
| tclsh with tcllib and tcltest | the tool and the Tcl tests |
| gnuplot | the plot of `drive-compass compare` |
| xschem | netlisting the schematics |
| Magic | drawing the layouts from Tcl scripts |
| ngspice | the operating point of `make pair-op` and the benches |
| `$PYTHON_EXE` with KLayout, numpy and scikit-rf | the project's own layout checks and the Python tests |
| patch | planting the deliberate bugs of the tests in a copy |
| `signoff` | the project's sign-off command |

`signoff` is the tool that judges the design: DRC, LVS, extraction, the specification over corners and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, which is not a sign-off.

## Comparing CE and CB

`drive-compass compare` evaluates the small-signal models of one HBT in CE and in CB over a frequency grid and prints the gain of each, the frequency where the two curves cross, and the paper's closed forms beside them.

    bin/drive-compass compare [--elements FILE] [--from HZ] [--to HZ] [--per-decade N] [--plot FOLDER]

| option | default | meaning |
| --- | --- | --- |
| `--elements FILE` | the example set | the element set of the HBT |
| `--from HZ`, `--to HZ` | 1e8, 2e11 | the frequency grid |
| `--per-decade N` | 20 | grid points per decade |
| `--plot FOLDER` | no plot | writes `compare.png`, with its data and gnuplot script, into the folder |

The models are equations 1 to 8 of "On the Operation Configuration of SiGe HBTs Based on Power Gain Analysis", section II, the hybrid-pi model for CE and the T model for CB. At each frequency the gain is MSG where Rollett's k is below 1, and G_MA = MSG (k - sqrt(k^2 - 1)) where k is at least 1 and the absolute value of delta is below 1. The stable gain of equation 16 equals MSG/(2k), so it is printed beside G_MA and never used in its place. A point where k is at least 1 but delta is not below 1 has no gain and prints a dash.

The crossing is found on the grid and refined by bisection. Where the difference of the two curves keeps a gap of more than 0.01 dB however narrow the bracket, the command prints a step, not a crossing. The lines after the table give f_T = gm / (2 pi (C_pi + C_mu)), f_A = f_T / (4 alpha) of equation 38 and f_B of equation 39.

### Element sets

An element set is a text file with one name and one number in SI units on each line. A `#` starts a comment.

| name | unit | meaning |
| --- | --- | --- |
| `device` | | the device's name, used in messages |
| `vce` | V | DC collector-emitter voltage, the difference of the terminal node voltages |
| `ic` | A | DC collector current |
| `gm` | S | transconductance |
| `r_pi` | ohm | base-emitter resistance, so beta = gm r_pi |
| `c_pi`, `c_mu` | F | base-emitter and base-collector capacitance |
| `rb`, `rex`, `rc` | ohm | base, emitter and collector resistance |
| `ro` | ohm | output resistance |

Every name must be given once. A missing or unknown name, a garbled number, a negative resistance and a non-positive gm, r_pi, ro or c_mu stop the command with the line or name at fault.

The example set, which `make run` uses, holds round values of the size of one npn13G2 of Nx = 1 near 1 mA. It is an example for trying the command, not an extraction of the kit's model.

| name | value |
| --- | --- |
| `vce`, `ic` | 1.2 V, 1 mA |
| `gm`, `r_pi` | 38.6 mS, 13 kohm |
| `c_pi`, `c_mu` | 20 fF, 1.8 fF |
| `rb`, `rex`, `rc`, `ro` | 100 ohm, 28.5 ohm, 60 ohm, 680 kohm |

On this set, `make run` prints that CE is higher up to the crossing at 59.37 GHz, beside f_A at 70.59 GHz. At 2.4 GHz both configurations are below k = 1, and CE's MSG lies about 2.6 dB above CB's. Because this set has rb above rex + re, CE holds the lead from low frequency up to near f_T/4, as section II of the paper predicts.

### The breakdown rule

Every HBT is made into a bias point before any model can evaluate it, and the bias point constructor refuses a DC collector-emitter voltage above 1.5 V. The error names the device, its role and its VCE, as in `bias_point: Q1 (cb) has a VCE of 1.501 V, above the 1.5 V limit of the breakdown rule`. The rule follows "Modeling Advanced Avalanche Effects for Bipolar Transistor Circuit Design", section III, where avalanche collapses the available gain near the 1.6 V limit. The VCE is always the difference of the device's terminal node voltages, never VBIC's intrinsic vbe and vbc.

### The Tcl package

The package `drive_compass` lives in `compass/`, one file for each job.

| file | contents |
| --- | --- |
| `complex.tcl` | complex numbers on tcllib `math::complexnumbers`, and 2x2 complex matrices |
| `twoport.tcl` | conversions among H, Y, Z, ABCD and S at any real reference impedance, with an error for a conversion that does not exist |
| `invariants.tcl` | MSG, the stable gain of equation 16, Rollett's k, G_MA, Mason's U, the Edwards-Sinsky mu and delta |
| `bias_point.tcl` | the bias point constructor with the breakdown rule, and the element set reader |
| `hbt_model.tcl` | the CE and CB H-parameters of equations 1 to 8 and the closed forms 11, 14, 15, 21, 26, 27, 30, 31, 37, 38 and 39 |
| `compare.tcl` | the frequency grid, the gain curves, the crossing search and the plot |

k, MSG, U and G_MA come out the same from Y, Z and H. Equation 3 of the avalanche paper gives U as written for Y and Z, but not for H, so the package takes U in H with the sign of the reverse terms changed. mu and delta depend on the reference impedance, 50 ohm unless you give another.

The closed forms are printed as guides. The tool's answers come from the exact H-parameters. How close each closed form comes on npn13G2-sized element sets is recorded in `doc/design_review.rst`, section Equations of the tool.

## The cell cascode_pair

`cascode_pair` holds the CE and CB pairs of the driver's cascode. Every HBT is the kit's npn13G2 with Nx = 1, an emitter of 0.07 x 0.90 um.

| port | direction | description |
| --- | --- | --- |
| INP, INN | input | CE bases |
| EP, EN | inout | CE emitters, to the tails and the degeneration resistor |
| VCB | input | CB bases |
| OUTP, OUTN | output | CB collectors |
| VSS | supply | substrate, guard ring and dummies |

| group | units | current per unit at 3.2 mA a side |
| --- | --- | --- |
| CE, each side | 24 in 4 rows | 0.133 mA |
| CB, each side | 4 in 1 row | 0.8 mA |
| dummies | 1 at each end of each row, 10 in all | none |

Each row alternates ABBA groups, and the CE rows swap A and B from one row to the next, so both sides share one centroid. A closed ptap ring on VSS surrounds the pair. The unit counts come from `design/driver_2g4/sizes.tcl`, the one size table that the schematic and the layout script both read. The hand calculation behind them is in `doc/design_review.rst`.

## Files

| path | contents |
| --- | --- |
| `bin/drive-compass` | the command |
| `compass/` | the Tcl package `drive_compass` |
| `design/driver_2g4/sizes.tcl` | the size table |
| `design/driver_2g4/cascode_pair.sch` | xschem schematic |
| `design/driver_2g4/cascode_pair_layout.tcl` | Magic layout script |
| `design/driver_2g4/xschemrc` | xschem start-up that loads the kit and the size table |
| `benches/pair_op.tcl` | the operating point that `make pair-op` prints |
| `benches/pair_dc.sp` | the sign-off bench of the pair's largest VCE |
| `benches/vcb_common_mode.tcl` | the common-mode impedance study of the CB base node |
| `checks/layout_rules.py` | the project's own layout rules (guard ring) |
| `signoff/driver_2g4.toml` | the sign-off configuration |
| `signoff/driver_2g4.limits.toml` | the locked specification, an exact copy |
| `signoff/pending` | every open item, with its reason |
| `tests/` | tcltest and pytest suites, inputs in `tests/cases/`, deliberate-bug patches in `tests/faults/` |
| `tests/misses` | Tcl test cases that fail for a known reason, each with its reason |
| `doc/design_review.rst` | the project's review table and the pair's hand calculation |

Build outputs go to `build/`, which is never committed.

## Working on the design

To open the schematic in xschem, start it with the project's start-up file.

    xschem --rcfile design/driver_2g4/xschemrc design/driver_2g4/cascode_pair.sch

To change a size, edit `sizes.tcl` and run `make test`. The netlist and the layout both follow. Each row must hold whole ABBA groups, so twice the units per side divided by the rows must be a multiple of 4. The layout script stops otherwise.

| target | what it does |
| --- | --- |
| `make pair-op` | netlists `cascode_pair` and prints the collector current and collector-emitter voltage of every HBT at tt, 27 C |
| `make netlist` | xschem netlists into `build/netlist/` |
| `make test-tcl` | runs the tcltest suites |
| `make test-python` | runs the pytest suites |
| `make layout` | Magic writes `build/gds/cascode_pair.gds` |
| `make check-layout` | runs `checks/layout_rules.py` on the layout |
| `make study-vcb` | prints the common-mode impedance into the CB base node at tt, 27 C |
| `make signoff` | runs `signoff run signoff/driver_2g4.toml` |

While you work, `signoff run signoff/driver_2g4.toml --only drc,lvs,pex` judges the layout alone, and `signoff sim signoff/driver_2g4.toml pair --corner tt` prints what the pair bench measures.

Every target that runs a tool first checks the kit. When `PDK_ROOT` is unset or holds no `ihp-sg13g2`, make stops with one line that names `PDK_ROOT`. A netlist or layout whose recipe failed is deleted, and so is a netlist in which xschem reports a missing symbol, so you can run make again with the right kit and no `make clean`.

## Running the tests

`tclsh tests/all.tcl` runs every `tests/*.test` file, each in a tclsh of its own, and prints one line for each file with the count of its tests. A file fails when a test fails or is skipped, when it stops with an error, and when it exits before tcltest prints its count. The runner exits non-zero when any file fails and names the failing files on its last line. To run the files of another folder, give the folder as its argument. To run one file while you work, run it directly, as in `tclsh tests/pair.test`.

`make test` ends its test part with one line, starting `tests:`, that counts the Tcl tests with their passes, failures, listed misses and skips, and the Python tests with theirs. The step fails the run when a Tcl test fails that is not a listed miss, or when a Python test fails, errs or is skipped.

A test that fails for a known reason stays in the suite and is listed in `tests/misses`, one line each with the file, the test and the reason. The runner prints such a test as a MISS line with its reason and does not fail on it. It fails on a failing test that is not listed, and on a listed test that no longer fails, so the list stays true.

The pytest suites hold the CE and CB equations against nodal solutions of Fig. 1 in numpy, the invariants against scikit-rf, and test the layout check, the netlist rule of the Makefile and the Tcl runner itself. Some of these tests run make or the runner on a copy of the project in `build/tests/`, with a planted bug from `tests/faults/` or a stand-in tool from `tests/cases/`.
