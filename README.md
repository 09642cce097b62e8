# drive-compass

drive-compass is a sizing tool for SiGe HBT driver stages on the IHP SG13G2 open kit, and a proving block designed with it. The tool, written in Tcl, will tell from first principles whether a driver stage should be common-emitter, common-base or a cascode. The proving block, `driver_2g4`, is a 2.4 GHz differential cascode driver signed off after extraction over corners, 0 to 85 C and mismatch.

This release holds the first central cell of the block, `cascode_pair`, taken from schematic through a Magic layout to sign-off. Everything else of the plan is listed in `signoff/pending`.

## Quick start

You need two commands.

| command | what it does |
| --- | --- |
| `make run` | netlists `cascode_pair` and prints the collector current and collector-emitter voltage of every HBT at tt, 27 C |
| `make test` | builds every netlist and layout from source, runs the project's layout rules, the Tcl and Python tests and `signoff run` whole, and prints `signoff/pending` |

`make test` installs pytest for `$PYTHON_EXE` when it is missing. CI runs `.ci/run`, which calls `make test`.

## What the machine must have

| tool | used for |
| --- | --- |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, the npn13G2 cell, the Magic and KLayout set-up |
| xschem | netlisting the schematics |
| Magic | drawing the layouts from Tcl scripts |
| ngspice | the operating point of `make run` and the benches |
| KLayout Python under `$PYTHON_EXE` | the project's own layout checks |
| tclsh with tcltest | the Tcl tests |
| patch | planting the deliberate bugs of the tests in a copy |
| `signoff` | the project's sign-off command |

`signoff` is the tool that judges the design: DRC, LVS, extraction, the specification over corners and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, which is not a sign-off.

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
| `design/driver_2g4/sizes.tcl` | the size table |
| `design/driver_2g4/cascode_pair.sch` | xschem schematic |
| `design/driver_2g4/cascode_pair_layout.tcl` | Magic layout script |
| `design/driver_2g4/xschemrc` | xschem start-up that loads the kit and the size table |
| `benches/pair_op.tcl` | the operating point that `make run` prints |
| `benches/pair_dc.sp` | the sign-off bench of the pair's largest VCE |
| `benches/vcb_common_mode.tcl` | the common-mode impedance study of the CB base node |
| `checks/layout_rules.py` | the project's own layout rules (guard ring) |
| `signoff/driver_2g4.toml` | the sign-off configuration |
| `signoff/driver_2g4.limits.toml` | the locked specification, an exact copy |
| `signoff/pending` | every open item, with its reason |
| `tests/` | tcltest and pytest suites, inputs in `tests/cases/`, deliberate-bug patches in `tests/faults/` |
| `doc/design_review.rst` | the project's review table and the pair's hand calculation |

Build outputs go to `build/`, which is never committed.

## Working on the design

To open the schematic in xschem, start it with the project's start-up file.

    xschem --rcfile design/driver_2g4/xschemrc design/driver_2g4/cascode_pair.sch

To change a size, edit `sizes.tcl` and run `make test`. The netlist and the layout both follow. Each row must hold whole ABBA groups, so twice the units per side divided by the rows must be a multiple of 4. The layout script stops otherwise.

| target | what it does |
| --- | --- |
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

The pytest suites test the layout check, the netlist rule of the Makefile and the Tcl runner itself. Some of these tests run make or the runner on a copy of the project in `build/tests/`, with a planted bug from `tests/faults/` or a stand-in tool from `tests/cases/`.
