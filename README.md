# drive-compass

drive-compass is a sizing tool for SiGe HBT driver stages on the IHP SG13G2 open kit, and a proving block designed with it. The tool, written in Tcl, tells from first principles whether a driver stage should be common-emitter (CE), common-base (CB) or a cascode. The proving block, `driver_2g4`, is a 2.4 GHz differential cascode driver signed off after extraction over corners, 0 to 85 C and mismatch.

This release holds the tool's two-port algebra, gain invariants, HBT models and breakdown rule, the extraction of one npn13G2 from ngspice at each corner from 0 to 85 C, the proof of the tool's gain figures against the kit's own data at 0, 27 and 85 C, and the commands `drive-compass extract`, `compare` and `size`. `compare` answers whether a stage should be CE, CB or a cascode at a frequency, a supply and an output power, and `size` sizes it with the stripe count raised before the current. It also holds the first central cell of the block, `cascode_pair`, taken from schematic through a Magic layout to sign-off, with its S-parameter bench and a measure of its bus resistance, and the whole block's schematic, `driver_2g4`, with its trim calibration at 27 C and its S-parameter, power-on, common-mode kick and large-signal benches, a Monte Carlo run and a run at the corners' crossings. Everything else of the plan is listed in `signoff/pending`.

## Quick start

You need two commands.

| command | what it does |
| --- | --- |
| `make run` | extracts one npn13G2 at tt, 27 C and 1 mA, compares CE, CB and the cascode, prints the table, the crossing frequency and the answer for 2.4 GHz, 3.3 V and 0 dBm into 50 ohm, writes the plot `build/run/compare/compare.png`, and sizes a cascode for 16 dB at 2.4 GHz |
| `make test` | builds every netlist and layout from source, runs the project's layout rules, the Tcl and Python tests and `signoff run` whole, and prints `signoff/pending` |

`make run` installs gnuplot from Debian when it is missing, and `make test` also installs pytest, scipy and scikit-rf for `$PYTHON_EXE`. CI runs `.ci/run`, which calls `make test`.

## What the machine must have

| tool | used for |
| --- | --- |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, the npn13G2 cell, the Magic and KLayout set-up |
| tclsh with tcllib and tcltest | the tool and the Tcl tests |
| gnuplot | the plot of `drive-compass compare` |
| xschem | netlisting the schematics |
| Magic | drawing the layouts from Tcl scripts |
| ngspice | the extraction, the operating point of `make pair-op` and the benches |
| `$PYTHON_EXE` with KLayout, numpy, scipy and scikit-rf | the project's own layout checks, the proof and the Python tests |
| patch | planting the deliberate bugs of the tests in a copy |
| `signoff` | the project's sign-off command |

`signoff` is the tool that judges the design: DRC, LVS, extraction, the specification over corners and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`, which is not a sign-off.

## Extracting an npn13G2

`drive-compass extract` biases one npn13G2 in ngspice and turns the kit's VBIC values into the elements of Fig. 1 of "On the Operation Configuration of SiGe HBTs Based on Power Gain Analysis".

    bin/drive-compass extract [--corner typ|bcs|wcs] [--temp C] [--nx N] [--ic A | --vbe V] [--vce V] [--folder FOLDER]

| option | default | meaning |
| --- | --- | --- |
| `--corner` | typ | the section of `cornerHBT.lib`, with `cornerRES.lib` at the same corner; `tt` is taken for typ |
| `--temp` | 27 | the ambient temperature in C, proved from 0 to 85 C |
| `--nx` | 1 | emitter stripes of the device, 1 to 10 |
| `--ic` or `--vbe` | 1 mA | the collector current, found by a secant search on VBE, or a fixed VBE |
| `--vce` | 1.2 | the DC collector-emitter voltage, refused above 1.5 V |
| `--folder` | a folder under `build/extract/` named after the settings | the run folder |

Each extraction runs six decks in its run folder, each beside a copy of the kit's `.spiceinit`, with one thread.

| deck | what it does |
| --- | --- |
| `ce.sp` | finds the bias, prints the instance and model values at the operating point and writes the CE `.sp` data, then lowers the substrate by VCE and prints the collector-substrate junction again |
| `cb.sp` | writes the CB data at the same terminal voltages |
| `ce_isothermal.sp` | switches self-heating off, holds the device at the junction temperature of the operating point with `dtemp`, finds its own VBE for the CE deck's current and writes the CE data |
| `cb_isothermal.sp` | writes the CB data at that VBE, with self-heating off in the same way |
| `difference.sp` | steps VCE 10 mV down from the requested VCE, VBE 0.1 mV to either side and the temperature 2 K to either side, at the isothermal VBE, with self-heating off in every device |
| `heated_step.sp` | steps VCE 10 mV down at the CE deck's VBE with self-heating on, for the output conductance of the hot device |

The isothermal decks find their own VBE because the kit's npn13G2 with self-heating off carries a little more current at the same VBE and junction temperature once the ambient is away from 27 C, 0.3 percent at 60 C and 1 mA. They hold the CE deck's current within 0.1 percent, and the command stops where they don't. No deck puts an HBT above the VCE that you request, so none passes the breakdown rule. No deck holds both an isothermal and a self-heated npn13G2, because in ngspice an isothermal device ahead of a self-heated one heats anyway (finding R24). The command reads every deck of its run folder and stops on one that mixes the two.

The folder then holds `elements.txt`, which `compare --elements` reads, the Touchstone files `ce.s2p`, `cb.s2p`, `ce_isothermal.s2p` and `cb_isothermal.s2p`, and the tool's own gain figures at the frequencies of the data. `prediction.txt` carries the thermal branch with the simulator's sign, to hold against the self-heated data, and `prediction_isothermal.txt` carries none, to hold against the isothermal data. An ngspice error, a missing value, a value that is not finite (ngspice prints `nan` where a run fails to converge) or an unparsed line stops the command with the path of the log.

| element | taken from |
| --- | --- |
| `gm` | VBIC's gm + go, because VBIC's go is a derivative against the internal base-collector voltage |
| `ro` | 1 / (-go). A non-positive -go is refused, and so is a VCE step at the terminals that gives a non-positive slope |
| `r_pi` | 1 / gpi |
| `c_pi` | cbe |
| `c_mu` | cbc + cbcx + cbep + the model card's cbco |
| `c_mu_outer` | cbco + cbep rbi / (rbx + rbi), the part of `c_mu` that the model puts ahead of rb |
| `c_pi_outer` | the model card's cbeo, the base-emitter overlap |
| `g_mu` | gmu, the base-collector conductance |
| `rb` | rbx at the junction temperature + 1 / gx, the intrinsic part as the bias modulates it |
| `rex`, `rc` | re, and rcx + rci, at the junction temperature |
| `c_cs` | cbcp, the collector-substrate junction |
| `r_sub`, `c_sub` | the subcircuit's Rsub and Csub, the substrate network under the junction |
| `c_cs_stacked` | cbcp of a second operating point at the end of `ce.sp`, with the substrate lowered by VCE |
| `r_th`, `c_th` | the model card's rth and cth as the kit scales them by Nx, read at the operating point |
| `dib_dt`, `dic_dt` | the base and collector currents' slopes against temperature at fixed terminal voltages, from `difference.sp` |
| `dp_dvbe`, `dp_dvce`, `dp_dt` | the slopes of the dissipated power IB VBE + IC VCE against VBE, VCE and temperature, from `difference.sp` |

The junction temperature is the ambient plus the self-heating of the kit's thermal network, which the command prints. The command also prints three checks beside the elements. The summed C_mu is held against -Im(Y12)/w of the CE data, -go against the slope of the isothermal VCE step, and the thermal branch's Re(y22) at 1 kHz against the slope of the self-heated VCE step.

Two rules stop an extraction whose elements would be wrong while every value still parses.

| rule | why |
| --- | --- |
| the summed C_mu within 5 percent of -Im(Y12)/w of the CE data | a device driven into saturation has a feedback capacitance that the operating point books wrongly, by a factor of 7 at 11 mA for Nx = 1 |
| the intrinsic base-collector voltage, VBIC's `vbc`, at most +0.4 V | past it the device is deep in quasi-saturation, its f_T has fallen about a fifth from the peak, and a little further on the C_mu rule fails |

`make study-saturation` extracts one npn13G2 of Nx = 1 at VCE 1.2 V from 1 to 8 mA at each corner and at 0, 27 and 85 C, with the second rule lifted, and prints VBC, f_T, the C_mu check and the rule's verdict for each. Peak f_T falls at 2.5 to 3 mA, where VBC crosses zero. The C_mu rule stops the extraction first at wcs, 85 C and 6 mA, one step above +0.42 V of VBC at 5 mA. Sizing takes the first refused current of its f_T grid as the end of the grid.

`c_mu_outer` is the first element that the tool adds to Fig. 1. In VBIC, cbco joins the outer base and the collector, and cbep sits at the extrinsic base between rbx and rbi. A model with all of C_mu behind rb puts far too much feedback through rb into CB and misses the kit's CB MSG by about 4 dB. The tool therefore joins `c_mu_outer` from the base terminal to the collector terminal, and gives cbep the share of rb that lies on its inner side. Equations 1 to 8 then take `c_mu - c_mu_outer` as their C_mu.

The other added elements barely move MSG but set the real parts at the ports, and with them k, mu and S22 of a cascode, whose output is nearly an open circuit. `g_mu` sits across the inner C_mu. `c_pi_outer` joins the base and emitter terminals. `c_cs` in series with `r_sub` parallel to `c_sub` joins the collector terminal to the substrate, which is the common terminal's AC ground in CE and CB. VBIC's rbp and rs, a few ohm in series with the kilohm of Rsub, are left out. The CB device of a cascode has its collector at twice VCE above the substrate, so its junction is smaller, and the cascode takes `c_cs_stacked` for it. `tests/test_size_ngspice.py` holds the k, mu, S11 and S22 that they give a sized cascode against ngspice. An element set without any added element is Fig. 1 as drawn.

### The electrothermal branch

Fig. 1 is isothermal, while the kit's npn13G2 heats itself, 41 K at 3 mA and 1.2 V for Nx = 1. The tool's models carry the device's thermal loop as a branch. The dissipated power drives the thermal impedance r_th in parallel with c_th, and the temperature moves the terminal currents through `dib_dt` and `dic_dt`. The branch adds the admittance dI/dT (dP/dV)^T Z_th / (1 - dP/dT Z_th) to the CE and CB two-ports, with the CE derivatives mapped to the CB ports. N devices in parallel keep a thermal node each, so `bias_point::parallel` divides r_th and multiplies c_th and every derivative by N. An emitter degeneration of `size` sits outside the branch, in the emitter lead.

ngspice raises a thermal capacitance below 1 pJ/K to 1 pJ/K, and the element set takes the raised value that ngspice prints. The kit's card gives 0.43 pJ/K for Nx = 1, so its open thermal loop has its pole near 14 MHz, not 33 MHz, and the closed loop brings it to about 11 MHz.

ngspice's `.ac`, `.sp` and `.noise` linearize the self-heating with the wrong sign, while its DC and transient solutions are right (finding R21). The branch therefore has three modes, which `compare` and `size` take as `--thermal`.

| mode | what it models | used by |
| --- | --- | --- |
| `device` | the device, proved against transient Y-parameters | `compare` and `size` by default |
| `simulator` | ngspice's `.ac` and `.sp`, with the temperature derivatives of the currents and of the power negated | `prediction.txt`, `tests/test_size_ngspice.py` |
| `off` | Fig. 1 without the branch | `prediction_isothermal.txt` |

At 3 mA, tt and 27 C the branch's Re(y22) at 1 kHz is +754.9 uS against +751.2 uS from the self-heated VCE step (`extract-thermal-hand-check`). With the simulator's sign it is -463.9 uS against -466.6 uS from ngspice's `.ac` (`extract-thermal-simulator-sign`).

## Comparing CE, CB and the cascode

`drive-compass compare` evaluates the small-signal models of one HBT in CE, in CB and as a cascode over a frequency grid and prints the gain of each, the frequency where the CE and CB curves cross, and the paper's closed forms beside them.

    bin/drive-compass compare [--elements FILE | --extract [EXTRACT OPTIONS]] [--freq HZ] [--supply V] [--power DBM] [--load OHM] [--from HZ] [--to HZ] [--per-decade N] [--thermal device|simulator|off] [--plot FOLDER]

| option | default | meaning |
| --- | --- | --- |
| `--elements FILE` | the example set | the element set of the HBT |
| `--extract` | off | extracts first, with the options of `extract`, and compares the extracted set |
| `--from HZ`, `--to HZ` | 1e8, 2e11 | the frequency grid |
| `--per-decade N` | 20 | grid points per decade |
| `--plot FOLDER` | no plot | writes `compare.png`, with its data and gnuplot script, into the folder |
| `--freq HZ` | 2.4e9 | the frequency of the answer |
| `--supply V` | 3.3 | the supply that the stack of HBTs must fit |
| `--power DBM`, `--load OHM` | 0, 50 | the output power and the load resistance that set the swing |
| `--thermal` | device | the mode of the thermal branch in the table and the answer |

The models are equations 1 to 8 of "On the Operation Configuration of SiGe HBTs Based on Power Gain Analysis", section II, the hybrid-pi model for CE and the T model for CB. At each frequency the gain is MSG where Rollett's k is below 1, and G_MA = MSG (k - sqrt(k^2 - 1)) where k is at least 1 and the absolute value of delta is below 1. The stable gain of equation 16 equals MSG/(2k), so it is printed beside G_MA and never used in its place. A point where k is at least 1 but delta is not below 1 has no gain and prints a dash.

The cascode is the CE stage into a CB stage of the same device at the same current, the product of their ABCD matrices.

The crossing is found on the grid and refined by bisection. Where the difference of the two curves keeps a gap of more than 0.01 dB however narrow the bracket, the command prints a step, not a crossing. The lines after the table give f_T = gm / (2 pi (C_pi + C_mu)), f_A = f_T / (4 alpha) of equation 38 and f_B of equation 39.

The crossing moves with the thermal model (finding R25), so the command then prints it three times, without the branch, with the device's sign and with the simulator's. The table and the answer use the device's sign, because that is the mode that the transient proof holds to the device. The simulator's sign shows where the kit's `.sp` data put the crossing, and no decision rests on it.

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
| `c_mu_outer` | F | optional, the part of `c_mu` at the outer base, 0 by default |
| `c_pi_outer` | F | optional, the base-emitter overlap at the terminals, 0 by default |
| `g_mu` | S | optional, the conductance across the inner `c_mu`, 0 by default |
| `c_cs`, `r_sub`, `c_sub` | F, ohm, F | optional, the collector-substrate branch, none by default |
| `c_cs_stacked` | F | optional, `c_cs` of the CB device of a cascode, `c_cs` by default |
| `r_th`, `c_th` | K/W, J/K | optional, the thermal resistance and capacitance, none by default |
| `dib_dt`, `dic_dt` | A/K | optional, the currents' slopes against temperature at fixed terminal voltages |
| `dp_dvbe`, `dp_dvce`, `dp_dt` | W/V, W/V, W/K | optional, the dissipated power's slopes against VBE, VCE and temperature |
| `r_degeneration` | ohm | optional, a resistor in the emitter lead outside the device, 0 by default |

Every name of Fig. 1 must be given, and each name once. A set without `r_th` has no thermal branch. A thermal loop gain r_th dp_dt of 1 or more runs away and is refused. A missing or unknown name, a garbled number, a negative resistance and a non-positive gm, r_pi, ro or c_mu stop the command with the line or name at fault.

The example set, which `compare` takes when you give no element set, holds round values of the size of one npn13G2 of Nx = 1 near 1 mA. It is an example for trying the command, not an extraction of the kit's model.

| name | value |
| --- | --- |
| `vce`, `ic` | 1.2 V, 1 mA |
| `gm`, `r_pi` | 38.6 mS, 13 kohm |
| `c_pi`, `c_mu` | 20 fF, 1.8 fF |
| `rb`, `rex`, `rc`, `ro` | 100 ohm, 28.5 ohm, 60 ohm, 680 kohm |

On this set, `bin/drive-compass compare` prints that CE is higher up to the crossing at 59.37 GHz, beside f_A at 70.59 GHz. At 2.4 GHz both configurations are below k = 1, and CE's MSG lies about 2.6 dB above CB's. Because this set has rb above rex + re, CE holds the lead from low frequency up to near f_T/4, as section II of the paper predicts.

The kit's device answers differently. On the set that `make run` extracts at tt, 27 C and 1 mA, the CE and CB curves cross at 0.3558 GHz with the thermal branch, and CB is higher above it, far below f_A at 106.7 GHz. Without the branch they cross at 0.1402 GHz, and with the simulator's sign at 0.5738 GHz. Nearly two thirds of the npn13G2's C_mu sits ahead of most of rb, so little of it feeds back through rb into CB, which is the feedback that equations 14 and 39 rest on. The kit's own `.sp` data agree, with CB's MSG 2.0 dB above CE's at 1 GHz. At 2.4 GHz the cascode's MSG is far above both, because its reverse isolation is the product of the two stages'.

### The answer

After the curves, the command answers at `--freq` which configuration to use from `--supply` with `--power` into `--load`. For each of CE, CB and the cascode it prints the gain (MSG or G_MA), Rollett's k and the reverse isolation, -20 log |S12| with both ports at the load resistance, and whether its bias fits the supply. The answer is the configuration with the highest gain among those that fit. Its last two lines give the reason and the answer, such as `answer: cascode`.

A configuration fits when both of these hold.

| rule | meaning |
| --- | --- |
| the stack fits the supply | the DC VCEs of its HBTs, one for CE and CB and two for the cascode, sum to no more than the supply. The rest of the supply drops across the load's feed and the emitter, which the command does not size |
| the swing fits each HBT | each HBT's DC VCE less its peak swing stays at or above the 0.4 V saturation limit of `size` |

Every HBT takes the element set's VCE, which the bias-point constructor holds at or below 1.5 V, the same rule as for every other command. The printout gives each HBT's DC VCE, its swing and its peak VCE, the DC VCE plus the swing, which is shown and not judged. The stage is scaled to the class-A current that the swing needs, as `size` takes it, which leaves MSG, G_MA and k as they are. The top HBT carries the output swing. A CB device swings by its collector less its emitter. The cascode's CE device swings by the CB emitter's share of the output, taken from the CB two-port into the load.

For the driver's own case, 2.4 GHz from 3.3 V with 0 dBm into 50 ohm a side, `bin/drive-compass compare --extract --corner tt` (the first command of `make run`) gives these figures on the extraction at tt, 27 C and 1 mA.

| configuration | gain | k | isolation | stack | fits |
| --- | --- | --- | --- | --- | --- |
| CE | 27.61 dB MSG | 0.018 | 33.52 dB | 1.2 V | yes |
| CB | 31.35 dB MSG | 0.163 | 57.98 dB | 1.2 V | yes |
| cascode | 58.96 dB MSG | -0.963 | 96.16 dB | 2.4 V | yes |

| HBT | DC VCE | swing | peak VCE |
| --- | --- | --- | --- |
| CE alone | 1.2 V | 0.316 V | 1.516 V |
| CB alone | 1.2 V | 0.265 V | 1.465 V |
| cascode CE | 1.2 V | 0.051 V | 1.251 V |
| cascode CB | 1.2 V | 0.265 V | 1.465 V |

The answer is the cascode. With `--supply 1.8`, the cascode's 2.4 V stack no longer fits and the answer is CB, 3.74 dB above CE. With `--supply 1.8 --freq 1e8`, below the crossing, it is CE, 12.09 dB above CB. The tests `compare-answer-ce`, `compare-answer-cb` and `compare-answer-cascode` run these three cases. The crossing moves with the thermal model (finding R25), so the CE case sits at 0.1 GHz, where every thermal model gives CE.

## Sizing a stage

`drive-compass size` returns the device size, the count of devices and the collector current that reach a target transducer gain between a source and a load resistance at an output power.

    bin/drive-compass size --gain DB --freq HZ --config ce|cb|cascode [--source OHM] [--load OHM] [--power DBM] [--termination OHM] [--corner C] [--temp C] [--vce V] [--folder FOLDER]

| option | default | meaning |
| --- | --- | --- |
| `--gain` | required | the target transducer gain G_T in dB |
| `--freq` | required | the frequency in Hz |
| `--config` | required | ce, cb or cascode |
| `--source`, `--load` | 50, 50 | the source and load resistance in ohm |
| `--power` | 0 | the output power into the load in dBm |
| `--termination` | none | a shunt resistor across the input, in ohm, which G_T and the figures include |
| `--corner`, `--temp` | typ, 27 | the corner and temperature of the extractions |
| `--vce` | 1.2 | the DC VCE of each HBT, raised where the swing needs more |
| `--output` | collector | collector, where the gain stage drives the load, or follower, where an emitter follower drives it |
| `--collector-load` | none | RL, the gain stage's collector resistor of one side to the supply, needed with a follower output |
| `--differential` | off | takes `--source` and `--load` as differential resistances and `--power` as the total output power, and sizes one half-circuit |
| `--folder` | a folder under `build/size/` | the run folder of the extractions |

The command takes these steps.

1. The collector current is the peak signal current into the load times a class-A margin of 1.25. The VCE must leave 0.4 V at the bottom of the swing, and a VCE above 1.5 V is refused by the breakdown rule.
2. The current per stripe of peak f_T comes from extractions of an Nx = 1 device on a grid from 1 to 5 mA. The grid ends below the first current that the extraction refuses as quasi-saturation, which at wcs is 5 mA. The stage never runs a stripe above the peak's current.
3. At each count of stripes, the command extracts one device at its share of the current and finds the emitter degeneration that brings G_T down to the target. At a fixed current G_T rises with the stripe count, so the count starts at the density's count and doubles while G_T falls short. A bisection then finds the least count that reaches the target.
4. rex must stay at or below 10 percent of degeneration + re + rex, so the count of stripes rises until it does. A bisection finds the least count that holds.
5. The stripes go into the fewest devices whose total is within 25 percent of the count, because each device is a route of its own in the layout. Nx is at most 10, and the emitter length is Nx x 0.90 um. The largest arrangement is 10 devices of Nx = 10.
6. Only where no arrangement at the current reaches the target does the current rise, in steps of 25 percent, eight times at most. Past a peak near 70 stripes at 7.906 mA, more stripes lower G_T, so where a doubling lowers it, a ternary search finds the count of the peak. Where the target is still out of reach, the command stops with the highest G_T it found.

N devices at N times the current scale every Y-parameter by N and leave MSG unchanged, which is why sizing holds G_T between the given resistances and never MSG. The CB stage is the same device at the same current as the CE stage, and the degeneration sits in the CE emitter only.

A stage that meets G_T can still be potentially unstable or unmatched (finding R23), so the printout ends with Rollett's k, mu, and S11 and S22 against the source and load resistances, at the frequency and with the termination given.

For 16 and 19 dB at 2.4 GHz between 50 ohm with 0 dBm out, `bin/drive-compass size --gain 16 --freq 2.4e9 --config cascode` (the second command of `make run`) and the same with `--gain 19` return these cascodes at tt, 27 C. The peak f_T of one stripe is 349.6 GHz at 2.5 mA.

| quantity | 16 dB | 19 dB |
| --- | --- | --- |
| Nx, emitter length | 10, 9 um | 9, 8.1 um |
| devices | 2 | 3 |
| collector current | 7.906 mA | 7.906 mA |
| emitter degeneration | 10.37 ohm | 6.239 ohm |
| Rollett's k, mu | -0.829, 0.974 | -0.856, 0.963 |
| S11, S22 | -0.09 dB, -0.02 dB | -0.12 dB, -0.02 dB |

Both stages are potentially unstable, with k below 1, and their inputs reflect nearly all the power. `tests/test_size_ngspice.py` sizes each stage with `--thermal simulator`, runs it in ngspice with ideal bias tees and holds G_T within 0.1 dB, k within 0.01 (1 percent where k is above 1), mu within 0.01, and S11 and S22 within 0.1 dB of the printout. It runs the 16 dB case with `--termination 50` as well, which takes 4 devices of Nx = 10 with 3.468 ohm. That case misses two bars and is listed in `tests/python_misses`. Its k is 12.32 against 12.89 from ngspice, and its S11 is -22.57 dB against -22.47 dB.

A CB stage between 50 ohm can't reach 16 dB, since its gain is bounded by about 4 RL / Rs, and the command says so with the highest G_T it found.

### A driver with an emitter-follower output

When the driver's output is an emitter follower, you give `--output follower` and the gain stage's collector resistor with `--collector-load`. The follower's quiescent current is the peak load current. It takes no class-A margin, because its sink clips one side of the wave only, and the 1 dB compression point then lies about 2.5 dB above the onset of clipping. Its stripes come from the density of peak f_T. The command forms the follower's common-collector two-port from the same extracted elements, loads the gain stage with RL to AC ground, and holds G_T over the whole chain. The gain stage's collector swing is the load swing over the follower's voltage gain. Its current is the class-A margin times that swing over RL in parallel with the follower's input resistance. The degeneration, the stripes and the current then follow the steps above, and the VCE of each HBT leaves 0.4 V under the collector swing.

With `--differential` you give the driver's differential source and load and its total output power. The command then sizes one half-circuit of half the resistance and half the power, whose G_T is the differential G_T. `--collector-load` and `--termination` are always the resistor of one side.

For the block `driver_2g4`, the command below returns these figures for one side at tt, 27 C.

    bin/drive-compass size --gain 16 --freq 2.4e9 --config cascode --differential --source 100 --load 100 --power 0 --output follower --collector-load 190

The second column adds `--termination 50`, the block's rppd termination of each input.

| quantity | bare base | with `--termination 50` |
| --- | --- | --- |
| gain stage Nx, emitter length | 8, 7.2 um | 8, 7.2 um |
| gain stage devices | 1 | 2 |
| gain stage collector current | 2.177 mA | 2.177 mA |
| emitter degeneration | 23.26 ohm | 5.377 ohm |
| follower Nx, emitter length | 2, 1.8 um | 2, 1.8 um |
| follower devices | 1 | 1 |
| follower current | 4.472 mA | 4.472 mA |
| follower voltage gain, input resistance | 0.682, 21.7 kohm | 0.682, 21.7 kohm |
| Rollett's k, mu | 1719, 2.85 | 2.21e5, 2.86 |
| S11, S22 | -0.03 dB, -9.09 dB | -29.21 dB, -9.11 dB |

The follower current lies within 1 percent of the block's 4.5 mA. The gain stage's current is the swing's own, 32 percent under the block's 3.2 mA a side, and `doc/design_review.rst`, section Sizing, says why the block keeps its own.

## The proof

The tool is proved twice. The proof against the kit's `.sp` data holds the model with the simulator's sign to what ngspice computes, and the transient proof holds the branch with the device's sign to the device.

`make proof` runs `verify/proof.py`. It extracts one npn13G2 of Nx = 1 at 0.3, 1 and 3 mA and VCE 1.2 V, at typ, bcs and wcs, each at 0, 27 and 85 C. It reduces the kit's CE and CB Touchstone data to MSG and MAG with numpy and scikit-rf, and holds the tool's figures in `prediction.txt` against them at every GHz from 1 to 20 GHz, 1080 points in all. A point is met within 1 dB. The proof prints one table row for every point, with the error of `prediction_isothermal.txt` against the isothermal data beside it, and ends with a line that counts the points, the listed misses and the failures. `--corner` and `--temp` run a part of it while you work.

Each point outside 1 dB is a row of `signoff/pending` with its error and reason, keyed `brief:proof:CORNER_TEMPERATUREC_CONFIG_CURRENTmA_FREQUENCYGHz`. The proof fails on a miss that is not listed, on a listed row whose error is not the one its reason states, and on a listed row whose point now meets 1 dB.

In the run of `make proof` in CI, every point lies within 0.1 dB and no row is listed. Before the thermal branch, 22 CB points at 1 and 2 GHz missed by up to 3.9 dB, because ngspice's `.ac` and `.sp` linearize VBIC's self-heating with the wrong sign while its DC and transient solutions are right (finding R21 of the design review). The test `extract-thermal-three-ways` records this at 3 mA, tt and 27 C, with an output conductance of +751.0 uS from a DC step, +751.0 uS from a 5 mV transient step and -466.5 uS from `.ac` at 1 kHz. It fails once a later ngspice makes `.ac` agree.

### The transient proof

`make proof-thermal` runs `verify/thermal_proof.py`. It extracts one npn13G2 of Nx = 1 at typ, at 1 and 3 mA at 27 C and at 3 mA at 0 and 85 C, and measures its CE and CB Y-parameters at 0.1, 0.5, 1, 1.5, 2.4 and 5 GHz with `verify/transient_y.py`. It holds the tool's MSG or G_MA with the device's sign against them, 48 points in all. A point is met within 0.5 dB, and a point outside is a row of `signoff/pending` keyed `brief:thermal:` like the rows of the first proof. The isothermal error column gives the model without the branch. CI runs the 2.4 GHz points with `make proof-thermal-2g4`. All six frequencies take about 4 minutes.

`verify/transient_y.py` writes one deck for each driven port with a single device in it, beside the kit's `.spiceinit`.

| setting | value |
| --- | --- |
| drive | a 1 mV sine on one port, the other port held at its DC |
| settling | 15 times rth cth, which the `.op` of the self-heated device prints, before the last 20 periods |
| step | a fixed 1/400 of a period, trapezoidal, reltol 1e-8 |
| result | the complex fundamental of both port currents over the last 20 periods, over that of the driven port's voltage |

    $PYTHON_EXE verify/transient_y.py --config ce|cb --corner typ|bcs|wcs --temp C --nx N --vbe V --vce V [--isothermal KELVIN] [--amplitude V] --freq HZ [--freq HZ ...] --folder DIR

It writes `DIR/y.txt`, one line of Y-parameters a frequency. `tests/test_transient_y.py` holds the isothermal device against `.ac` within 0.01 percent and 0.01 degree in every element, and 1 mV against 0.5 mV within 0.01 percent.

In the last run of `make proof-thermal`, every point lies within 0.28 dB. At the design review's case, CB at 3 mA, 27 C and 2.4 GHz, the tool gives 32.06 dB of MSG against 32.06 dB from the transient, where the model without the branch gives 31.15 dB. `doc/design_review.rst`, section The electrothermal branch, has the figures of that run.

### The breakdown rule

Every HBT is made into a bias point before any model can evaluate it, and the bias point constructor refuses a DC collector-emitter voltage above 1.5 V. The error names the device, its role and its VCE, as in `bias_point: Q1 (cb) has a VCE of 1.501 V, above the 1.5 V limit of the breakdown rule`. The rule follows "Modeling Advanced Avalanche Effects for Bipolar Transistor Circuit Design", section III, where avalanche collapses the available gain near the 1.6 V limit. The VCE is always the difference of the device's terminal node voltages, never VBIC's intrinsic vbe and vbc.

### The Tcl package

The package `drive_compass` lives in `compass/`, one file for each job.

| file | contents |
| --- | --- |
| `complex.tcl` | complex numbers on tcllib `math::complexnumbers`, and 2x2 complex matrices |
| `twoport.tcl` | conversions among H, Y, Z, ABCD and S at any real reference impedance, with an error for a conversion that does not exist |
| `multiport.tcl` | matrices of any size, S to Y and back, the differential-mode and common-mode S of port pairs, swept S data, and Touchstone files of three or more ports |
| `invariants.tcl` | MSG, the stable gain of equation 16, Rollett's k, G_MA, Mason's U, the Edwards-Sinsky mu and delta |
| `bias_point.tcl` | the bias point constructor with the breakdown rule, and the element set reader |
| `hbt_model.tcl` | the CE and CB H-parameters of equations 1 to 8 with the added elements, and the closed forms 11, 14, 15, 21, 26, 27, 30, 31, 37, 38 and 39 |
| `compare.tcl` | the frequency grid, the CE, CB and cascode gain curves, the crossing search, the plot, and the answer at a supply and an output power |
| `ngspice.tcl` | writes a deck beside the kit's `.spiceinit`, runs ngspice with one thread and reads its printed values and tables |
| `touchstone.tcl` | reads the two-port Touchstone files that ngspice's `wrs2p` writes |
| `extract.tcl` | the per-corner extraction of one npn13G2 |
| `size.tcl` | the sizing on transducer gain with the swing, density and rex rules, stripes before current, an input termination, and an emitter-follower output |
| `netlist.tcl` | the subcircuit hierarchy of a SPICE netlist, down to each npn13G2 and the nodes ngspice gives its terminals |
| `trim.tcl` | the trim code that a bench is given, from signoff's `--at code=N` or a `--code N` option, the size table's code, and the levels of the TRIM pins |
| `calibrate.tcl` | the trim search at 27 C, the headers of a corner or sample, and the reading of a trial's printout |

k, MSG, U and G_MA come out the same from Y, Z and H. Equation 3 of the avalanche paper gives U as written for Y and Z, but not for H, so the package takes U in H with the sign of the reverse terms changed. mu and delta depend on the reference impedance, 50 ohm unless you give another.

The closed forms are printed as guides. The tool's answers come from the exact H-parameters. How close each closed form comes on npn13G2-sized element sets is recorded in `doc/design_review.rst`, section Equations of the tool.

## The cell cascode_pair

`cascode_pair` holds the CE and CB pairs of the driver's cascode. Every HBT is an npn13G2. A CE device has six emitter stripes (Nx = 6), each 0.07 x 0.90 um, and comes from the kit's KLayout PCell. A CB device and a dummy are the kit's cell of one stripe.

| port | direction | description |
| --- | --- | --- |
| INP, INN | input | CE bases |
| EP, EN | inout | CE emitters, to the tails and the degeneration resistor |
| VCB | input | CB bases |
| OUTP, OUTN | output | CB collectors |
| VSS | supply | substrate, guard ring, shield and dummies |

| group | devices | stripes a device | current per device at 3.2 mA a side |
| --- | --- | --- | --- |
| CE, each side | 4 in 2 rows | 6 | 0.80 mA |
| CB, each side | 4 in 1 row | 1 | 0.80 mA |
| dummies | 1 at each end of each row, 6 in all | 1 | none |

The CE devices stand in four columns, P N N P, in two rows, so both sides share one centroid. The INP trunks run outside the P columns and join under the array. The INN trunk runs on the centre line. The INN and EN exits pass under the INP bus with a VSS plate on Metal3 between them. The emitter and collector lanes of the left half mirror those of the right half. A closed ptap ring on VSS surrounds the pair. The counts come from `design/driver_2g4/sizes.tcl`, the one size table that the schematic, the layout script and `design/driver_2g4/hbt_cells.py` read. The hand calculation behind them and the figures of the wiring are in `doc/design_review.rst`.

### The pair_sp bench

`benches/pair_sp.tcl` puts the pair between ideal 50 ohm terminations from a 1.35 V input bias, with ideal 3.2 mA tails, 20 ohm between EP and EN, 190 ohm loads and the CB bases at 2.35 V, all in the testbench. It runs a 4-port `.sp` from 0.5 to 4 GHz in steps of 0.1 GHz, writes `pair.s4p` into its run folder and reduces it to mixed mode in Tcl.

| figure | meaning | row |
| --- | --- | --- |
| `pair_s11_db` | largest Sdd11 from 1.5 to 3.5 GHz | at most -18 dB at every corner, 0 to 85 C, after extraction |
| `pair_imbalance_pct` | magnitude of the difference of the P and N transadmittance, each input to its own output, at 2.4 GHz, over their mean | at most 1 at every corner, 0 to 85 C, after extraction |
| `pair_cin_ff` | the shunt capacitance per side that gives Sdd11 at 3.5 GHz with a 50 ohm termination, from the differential-mode impedance | none, for the datasheet |
| `pair_gain_db` | Sdd21 at 2.4 GHz into 50 ohm ports beside the loads | none |

The bench runs under signoff, which gives it the corner's models and the netlist. To see its figures while you work, run `signoff sim signoff/driver_2g4.toml pair_sp --corner tt`, with `--schematic` for the schematic. `make study-pair` prints the table of schematic against extracted figures at tt, 27 C, with the wiring capacitance read from the extracted netlist.

signoff's extraction gives the wires to an npn13G2 no resistance, so `checks/bus_resistance.py` measures them from the GDS, with the sheet and via resistances of the kit's typical parasitics file `libs.tech/parasitics/itf/sg13g2_typ.itf`. It solves each net as a grid of its drawn metal with every via cut as a resistor, and measures each terminal from the pin shape under its port's label. Where a label has no pin shape under it, the whole metal shape under the label is the reference, and the check prints a line that names the port. A terminal whose metal overlaps or abuts its reference fails the check with the reason, and so does a device whose C, B or E label has no Metal1 or Metal2 of the device's own under it. The open item stays on `signoff/pending` as `brief:pex:npn_bus_resistance`.

The figures come from ngspice's `.sp`, which linearizes the HBT's self-heating with the wrong sign (finding R21 of the design review). The test `tests/test_pair_sp_self_heating.py` runs the bench on the schematic at tt, 27 C once as drawn and once with every HBT isothermal at its own temperature rise. Sdd11 moves by less than 0.001 dB and the gain by 0.0004 dB, so the error does not reach these figures.

## The block driver_2g4

`driver_2g4` is the proving block, drawn in `design/driver_2g4/driver_2g4.sch` around the `cascode_pair` cell. The layout of the whole block is not drawn yet, so the block is judged on its schematic.

| port | direction | description |
| --- | --- | --- |
| VCC | supply | 3.3 V |
| VSS | supply | ground and substrate |
| INP, INN | input | differential RF input, 100 ohm differential, AC coupled by you |
| OUTP, OUTN | output | differential RF output from emitter followers, AC coupled by you into 100 ohm differential |
| TRIM0 to TRIM3 | input | trim code, 0 V or 3.3 V, TRIM3 is the MSB |

Terminate the common mode of the inputs or of the outputs resistively, for example with 50 ohm a side as the benches do. Behind 1 nH supply and ground bonds, with grounded centre taps on both sides, such as a 1:1 balun at each end, the block oscillates in common mode at the fast corner.

| stage | what it does |
| --- | --- |
| input terminations | two 50 ohm rppd from INP and INN to an input bias node of about 1.35 V, decoupled by a cmim |
| cascode pair | the `cascode_pair` cell, with a 29.5 ohm rppd RE between the CE emitters |
| tails | two sinks of sg13_hv_nmos, each a fixed 24 units and a 4-bit binary-weighted DAC of 1, 2, 4 and 8 units switched by TRIM0 to TRIM3, about 0.1 mA a unit at 27 C |
| CB bases | a divider of about 2.38 V into a cmim, and a 500 ohm rppd from there to the bases, which damps the node's common mode |
| loads | 180 ohm rppd |
| followers | npn13G2 of Nx = 4, collectors through 70 ohm rppd, DC sinks of 13 units carrying about 1.4 mA each |
| pull-downs | on each output an sg13_hv_nmos of 200/0.45 um, its gate coupled through a 0.73 pF cmim from the opposite output and biased through 294 ohm of rppd from a diode-connected replica of 36/0.45 um, about 2.9 mA each at rest |
| PTAT reference | 1 against 8 npn13G2 over an rppd, with an sg13_hv_pmos mirror, into the tails' nmos mirror |
| flat reference | one Vbe held across an rppd, 60 percent of its current added to 40 percent of the PTAT current, into the followers' nmos mirror, and four times that current into the pull-downs' replica |
| start-up | pulls the PTAT mirror's gate low until the tails' mirror carries current |
| supply decoupling | 11.4 pF of cmim from VCC to VSS, and 45.5 pF more behind 12 ohm of rppd |

Only the tails are PTAT, so re = VT / I tracks the rppd degeneration over temperature and resistor corner, while the followers, the pull-downs and the bias stay nearly flat. A side of the output stage draws about 4.3 mA at rest in its DC sink and its pull-down. On the falling swing the opposite output lifts the pull-down's gate, so the sink current rises with the drive (class AB), and OP1dB holds at +3.74 dBm or more. The block before this stage, with class-A sinks of 4.44 mA, compressed at -1.35 dBm at slow, 0 C (finding R28). Each pull-down's gate is driven from the opposite output and not from the opposite collector, which would load the collector and cost 0.84 dB of gain (finding R30). The cross-coupled drive is a negative conductance that raised the gain by about 1 dB, which the larger RE and the smaller RL took back. The real part of the differential output impedance stays at 25.2 ohm or more up to 30 GHz. The trim code moves only the tails. The benches take the code from the calibration at 27 C below. Code 8, the code nearest 16.0 dB at tt, 27 C, stays as `trim_code` in `sizes.tcl` for the studies. `doc/design_review.rst`, section The driver_2g4 schematic, gives the sizes, the reasons behind them and the figures at every corner and temperature.

### The trim calibration

A part is trimmed once, at test and at 27 C, and has no sensor that could change its code later. The calibration therefore searches the code at 27 C for the corner or mismatch sample, and the benches hold that code for their measurements at 0, 27 and 85 C. The gain rises with the code, so the search bisects over the 16 codes for the least code at or above 16.0 dB and ends on the nearer of it and the code below. It runs the sp bench at four or five codes. Each trial writes its printout to `code_N/report.txt` in the calibration folder, never to the bench's output, because signoff judges every "name = number" line that a bench prints (finding R10). The search prints the chosen code, its gain and `trim_margin_codes`, the codes to the nearer rail. It still ends on the nearest code where that code lies outside the window of 15.5 to 16.5 dB, and it says so, as it does for a rail code.

    bin/drive-compass calibrate [--corner tt|slow|fast] [--sample N] [--netlist FILE] [--supply V] [--folder FOLDER]

| option | default | meaning |
| --- | --- | --- |
| `--corner` | tt | the corner of the specification's table, with its mos, res, cap, hbt and dio sections |
| `--sample` | none | a mismatch sample, with the mismatch sections and the seed N |
| `--netlist` | `build/netlist/driver_2g4.spice` | the block's netlist |
| `--supply` | 3.3 | VCC in V |
| `--folder` | `build/calibrate/CORNER` | the run folder, which holds the header, every trial and `search.txt` |

Under signoff, the sp and startup benches run the same search in `calibration/` of their run folder, on a copy of signoff's header at 27 C. The copy keeps the corner sections and the mismatch seed, so a sample keeps its draw. `signoff run` on the schematic gives these codes.

| corner | code | gain at 0 C | gain at 27 C | gain at 85 C |
| --- | --- | --- | --- | --- |
| tt | 8 | 16.114 dB | 16.001 dB | 15.749 dB |
| slow | 8 | 16.137 dB | 16.010 dB | 15.726 dB |
| fast | 9 | 16.098 dB | 15.994 dB | 15.764 dB |

The 20 mismatch samples at tt, 27 C take codes from 5 to 11 and lie from 15.95 to 16.05 dB. `make study-trim` prints the untrimmed gain at codes 0, 7, 8 and 15 at every corner and temperature, the span and step of the trim, and the drift at the held code. `doc/design_review.rst`, section Trim calibration, holds its tables.

### The sp bench

`benches/sp.tcl` puts the block between four ideal 50 ohm ports (1 INP, 2 INN, 3 OUTP, 4 OUTN), each behind a 1 uF DC block, with VCC and the TRIM pins on ideal sources. It runs `.op`, then a 4-port `.sp` from 0.1 to 30 GHz in steps of 0.1 GHz, writes `driver.s4p` into its run folder and reduces it to mixed mode in Tcl.

| figure | meaning | row |
| --- | --- | --- |
| `gain_db` | Sdd21 at 2.4 GHz | gain_db, gain_window, gain_window_mc |
| `s11_max_db` | largest Sdd11 from 1.5 to 3.5 GHz | s11_db |
| `k_min`, `mu_min` | least Rollett k and Edwards-Sinsky mu of the differential two-port from 0.1 to 30 GHz | k_min, mu_min |
| `cm_k_min`, `cm_mu_min` | the same of the common-mode two-port | cm_mu_min, at least 1 (own row) |
| `zout_real_min_ohm` | least real part of the differential output impedance from 0.1 to 30 GHz, 100 (1 + Sdd22) / (1 - Sdd22) | none |
| `nf_db` | noise figure at 2.4 GHz between the same ports, from a separate `.noise` run | nf_db (stretch) |
| `idd_ma` | current drawn from VCC at the operating point, positive | idd_ma |
| `vce_max_v` | largest VCE of any npn13G2 of the block, from its terminal node voltages | vce_max_v |
| `vout_offset_mv` | DC voltage of OUTP less OUTN at the operating point | offset_mc (stretch) |
| `trim_code` | the code used | none |
| `trim_margin_codes` | the codes from `trim_code` to the nearer rail, 0 or 15 | trim_margin (stretch) |

The code comes from `--at code=N` of signoff, else from `--code N`, else from the calibration at 27 C. The bench finds every npn13G2 through the subcircuit hierarchy and names the device with the largest VCE on a progress line. To see its figures while you work, run `signoff sim signoff/driver_2g4.toml sp --corner tt --schematic --samples 0`. Without `--samples 0`, signoff also runs the 20 mismatch samples of gain_window_mc.

The noise run drives INP from a source and INN from its inverse, each through 50 ohm, and loads each output with 50 ohm, all behind the sp bench's DC blocks. ngspice gives the output noise density of every element. The noise figure counts all of it but the loads', and takes the source's share at 290 K from its value at the circuit's temperature. ngspice linearizes VBIC's self-heating with the wrong sign in `.noise` as in `.sp` (finding R21), which at the block's current per stripe moves the figure little. On the schematic `nf_db` lies from 6.60 dB at fast, 0 C to 7.63 dB at slow, 85 C in `signoff run signoff/driver_2g4.toml --only spec`. `sp-second-noise-hand` holds the reduction against a stand-in of 50 ohm terminations, 25.4 ohm of degeneration and a noiseless amplifier, whose figure from a hand calculation is 4.8946 dB.

### The lsig bench

`benches/lsig.tcl` measures the output 1 dB compression point and the third-order intercept at the code of the calibration at 27 C. Each input is driven through 50 ohm from a source at its pin's own bias, found by an `.op` with the inputs open, so no DC block has to settle. A 100 ohm resistor joins OUTP and OUTN with no capacitor, as the specification's load (finding R29).

| run | what it does |
| --- | --- |
| `lsig_steps` | one transient at 2.4 GHz with the available input power stepped from -30 to -7 dBm, 1 dB apart from -19 dBm on, 32 periods a step |
| `lsig_tones` | two tones of -26 dBm each at 2.40 and 2.41 GHz, read over 100 ns after 20 ns of settling |

Each step's output fundamental comes from a DFT over its last 8 periods, and the output common mode must move less than 1 mV between their two halves. The small-signal gain is the first step's. The compression point lies where the gain has first fallen 1 dB below it, on a straight line between two steps. A sweep whose gain never falls 1 dB fails the bench. OIP3 takes the mean of the two tones and the larger of the products at 2.39 and 2.42 GHz. A 0.1 V reference sine in the testbench passes the same DFT and must read back within 0.01 dB, which is why ngspice steps at 96 points a period.

Two more checks hold each run to its steady state (findings R29 and R33). The bench finds every capacitor of its own deck and every cap_cmim of the block with a terminal on OUTP or OUTN, through nested subcircuits, and saves the current of each. A run fails where any of them carries a mean current over a step's 8 measured periods, or over the tones' window, above 1 percent of its peak there. The far terminal of each such cmim, a pull-down's gate, is a coupled node, and a run fails where its mean moves more than 1 mV between the two halves of a step's 8 periods. The bench prints the worst capacitor of the run on a progress line.

| figure | meaning | row |
| --- | --- | --- |
| `op1db_dbm` | output power into 100 ohm at 1 dB compression | op1db_dbm, at least 0 dBm, at 0 and 85 C |
| `oip3_dbm` | output third-order intercept | oip3_dbm (stretch) |
| `psat_dbm` | the largest output power of the steps | none |
| `idd_p1db_ma` | supply current at the compression point, from the mean of each step's, on a straight line between two steps | none |

`signoff run signoff/driver_2g4.toml --only spec` gives these figures on the schematic, each at the code of the calibration at 27 C.

| corner | OP1dB at 0 C | at 85 C | supply current at the P1dB point, 0 C | at 85 C | OIP3 at 0 C | at 85 C |
| --- | --- | --- | --- | --- | --- | --- |
| tt | +4.67 dBm | +4.75 dBm | 17.68 mA | 19.27 mA | 15.96 dBm | 16.46 dBm |
| slow | +4.00 dBm | +3.74 dBm | 16.15 mA | 17.53 mA | 15.26 dBm | 15.45 dBm |
| fast | +5.40 dBm | +5.77 dBm | 19.62 mA | 21.50 mA | 16.77 dBm | 17.50 dBm |

The class-AB pull-downs draw more current under drive, so the supply current at the P1dB point lies above the sp bench's `idd_ma` at rest. The specification's idd_ma row judges the current at rest.

The tests hold the gain of the lowest step within 0.2 dB of the sp bench's gain_db at the same code. They run the block with 1 uF DC blocks into 50 ohm to ground in place of the floating load, which must fail the capacitor check. With the resistor next to the output it fails as it should, the block reading 0.43 mA mean against 7.54 mA peak at -7 dBm of drive, and the class-A block before the pull-down 1.43 mA against 7.17 mA (`lsig-dc-block-class-a`). With the capacitor next to the output, ngspice stops at 1.3 ps with "Timestep too small", so that case is a listed miss.

### The output study

`make study-output` tabulates the output stage at code 8 for five stages and six conditions. The stages are class A as it was drawn before the pull-down (41-unit sinks, RE of 25.4 ohm, RL of 190 ohm), class A with 50-unit sinks, and the drawn pull-down stage at widths of 150, 200 and 250 um with the replica scaled alongside. The conditions are slow and fast at 0 and 85 C, tt at 27 C, and the resistor crossing (res bcs, hbt wcs, mos ff, cap typ) at 85 C and code 15. Each run gives the sp and lsig figures, the sink and pull-down currents from an `.op`, and the common- and differential-mode time constants of the pull-down's gate from a small-signal run. A time constant is 1 / (2 pi f) where the gate's impedance has turned through -45 degrees. The study drives five steps past the lsig bench's last, up to +3 dBm, so that the class-A output saturates. It checks the saturated output of the class-A stage as drawn against a square wave of its sink current through 100 ohm, and fails beyond 0.5 dB. At fast, 0 C that check is a listed miss, which the study prints with its reason. Set the count of parallel runs with `JOBS`, 4 unless you give another. `make test` does not run it. `doc/design_review.rst`, section The output pull-down, holds the table.

### The Monte Carlo run

`make mc` runs the sp bench on mismatch samples at tt, 27 C, 200 unless you give another count, as in `make mc N=500`. Each sample draws the kit's MOS, resistor, capacitor and HBT mismatch with a fixed seed of its own, and searches its own trim code at 27 C with that draw, as a part trimmed at test would. `benches/monte_carlo.tcl` runs `signoff sim signoff/driver_2g4.toml sp --corner tt --schematic --samples N` and reads `gain_db`, `vout_offset_mv` and `trim_code` from each sample's log. It prints the count, mean, sigma, 3 sigma, least and greatest of the gain and the offset with the sample of each extreme. It also prints the count of gains outside 15.5 to 16.5 dB, the spread of the codes and the samples that end on a rail code. It stops on a failed run and on a sample whose log lacks a figure, garbles it or prints it twice. N must be 2 or more, because `signoff sim` takes no single sample. `make test` does not run it.

`make mc N=200` on the schematic with the output pull-down, with seeds 1 to 200, took 2 min 04 s on 8 cores and gave these figures.

| figure | mean | sigma | least | greatest |
| --- | --- | --- | --- | --- |
| `gain_db` | 15.9997 dB | 0.0286 dB | 15.9320 dB, sample 105 | 16.0541 dB, sample 44 |
| `vout_offset_mv` | 1.19 mV | 17.82 mV | -54.60 mV, sample 178 | 51.62 mV, sample 92 |

No sample lies outside the gain window. The codes run from 2 to 15, and code 8 is the most common, with 39 samples. Sample 105 ends on code 15 without reaching 16.0 dB, so the top of the trim range is the first limit that mismatch reaches.

The kit draws the mismatch of each npn13G2 instance as its own area factor with a sigma of 10 percent, whatever its Nx, so a block of a few large devices sees more mismatch in the models than one of many devices of Nx = 1 (finding R19 of the design review). Every mismatch figure here carries that draw.

### The crossings

`make crossings` runs the sp and lsig benches at six crossings of the kit's corners, outside `make test`. Each crossing has its own model header. Each bench searches its trim code at 27 C on that header and holds it at the crossing's temperature, as it does under signoff.

| crossing | mos | res | cap | hbt | dio | temperature |
| --- | --- | --- | --- | --- | --- | --- |
| slow_0C | ss | wcs | wcs | wcs | ss | 0 C |
| fast_85C | ff | bcs | bcs | bcs | ff | 85 C |
| res_bcs_hbt_wcs_0C, res_bcs_hbt_wcs_85C | tt | bcs | typ | wcs | tt | 0 and 85 C |
| res_wcs_hbt_bcs_0C, res_wcs_hbt_bcs_85C | tt | wcs | typ | bcs | tt | 0 and 85 C |

The run prints every figure at each crossing beside the limits of the specification's rows and the project's own, read from the sign-off files, and writes the table to `build/run/crossings/table.txt`. A value past a binding row reads FAIL, and one past a stretch row reads miss. The run fails when a binding row fails, or when a bench exits non-zero or prints a figure twice, garbled or not at all. `tclsh benches/crossings.tcl FOLDER --benches sp` runs the sp bench alone.

The `make crossings` run on the schematic takes about 10 minutes and passes every binding row at the crossings that it runs, with OP1dB at +3.22 dBm or more. With res bcs and hbt wcs the search ends on code 15 at 15.85 dB at 27 C, so no trim is left on that side, and at 85 C the gain is 15.60 dB. With ss MOS and cap bcs as well, a crossing that the run does not take, the held gain fails the gain window at 85 C, and with the pair's emitter buses it also fails gain_db there. `doc/design_review.rst`, section Crossings, holds the whole table.

### The startup bench

`benches/startup.tcl` checks that the bias reaches its working point from power-on (finding R15 of the design review). It runs four decks of one analysis each at the code of the calibration at 27 C, with only ideal sources in the testbench and the inputs and outputs open, as AC coupling leaves them.

| deck | what it runs |
| --- | --- |
| `working_point` | the reference, an `.op` from a `.nodeset` of the loop nets at their working voltages |
| `fast_ramp` | VCC from 0 V over 100 ns with every node discharged (`uic`), then 20 us to settle |
| `slow_ramp` | the same over 100 us |
| `zero_start` | an `.op` from a `.nodeset` of the loop nets at their rails, where no current flows |

It prints each deck's supply current as a progress line, then `startup_idd_error_pct`, the largest error of the two ramps and the zero-current start against the reference. The own row holds it at 5 percent at most at every corner and temperature. The ramps take the average current over their last 1 us, use Gear integration and stop after 20000 time points. A ramp that ends short of its stop time fails the bench, and so does a reference whose loop nets lie nearer their rails than half their working voltages.

On the schematic at tt, 27 C every deck gives 16.655 mA. A whole run under `signoff sim signoff/driver_2g4.toml startup --corner tt --schematic` takes about 7 s.

The bench can't tell the block without its start-up circuit from the block as drawn. In ngspice the PTAT loop leaves its zero-current state as VCC passes about 1.7 V, carried by the nA that the pmos mirror leaks, and every `.op` falls back to gmin stepping and finds the working point. With the output pull-down in place, only tt, 0 C reaches it on both ramps, and at the other eight runs ngspice stops a ramp with "Timestep too small" at QCTAT, which is a crash and no catch. The fault `no_startup` therefore stays on `signoff/pending` with what it gives.

### The cm_kick bench

`benches/cm_kick.tcl` checks that a common-mode kick dies out while the bond wires are in place (findings R16 and S5 of the design review). Its testbench puts 1 nH and 0.1 ohm of bond wire in each of VCC and VSS, and the TRIM sources follow the block's VSS behind its wire. The bench runs two decks at the code of the calibration at 27 C.

| deck | what it runs |
| --- | --- |
| `cm_kick_modes` | `.op`, a 4-port `.sp` from 10 MHz to 30 GHz with the sp bench's ports, and an `.ac` sweep of the impedance across the block's rails |
| `cm_kick` | a transient from its own `.op` with a current pulse of 300 uA for 200 ps into each input |

The slowest mode is the lowest-frequency peak of Scc21, Scc11 or the supply impedance that stands at least 0.5 dB above its surroundings. The transient runs for 20 periods of that mode after the kick. ngspice can't start this transient with 1 uF DC blocks, so each pin is terminated by 50 ohm to a source at its own bias. This loads the pin as a port would and adds no slow pole.

| figure | meaning | row |
| --- | --- | --- |
| `cm_decay_ratio` | largest move of the common-mode output over the last period, over its largest move after the kick | cm_decay_ratio, at most 0.1 (own row) |

The bench fails when no mode is found, when the kick leaves the output still, when the output drifts before the kick and when the waveform ends early. It also prints the Q of the ringing of the rail voltage. On the schematic, `signoff run` gives 0.00057 to 0.00091 at every corner and temperature, with the slowest mode, the supply's, at 0.75 to 0.84 GHz.

The figure does not tell the block from a copy whose decoupling is all plain cmim. `tests/cm_kick.test` runs both at tt, 27 C. The copy's rail rings at 0.47 GHz with a Q of 5.60, while the block's rail shows no ringing to fit, yet the copy reads a smaller ratio, because the common-mode output barely sees the supply and its last-period envelope is the tail mirror's gate settling. The fitted Q tells them apart, and the ratio's weakness stays on `signoff/pending`.

### The supply impedance

`make study-supply` prints the impedance between the block's VCC and VSS behind 1 nH and 0.1 ohm of bond wire in each rail, at tt, 27 C and the held code, with its peak, the peak's frequency and its Q from the half-power band.

## Files

| path | contents |
| --- | --- |
| `bin/drive-compass` | the command |
| `compass/` | the Tcl package `drive_compass` |
| `design/driver_2g4/sizes.tcl` | the size table |
| `design/driver_2g4/cascode_pair.sch` | xschem schematic of the pair |
| `design/driver_2g4/cascode_pair.sym` | xschem symbol of the pair, which the block's schematic places |
| `design/driver_2g4/driver_2g4.sch` | xschem schematic of the block |
| `design/driver_2g4/cascode_pair_layout.tcl` | Magic layout script |
| `design/driver_2g4/hbt_cells.py` | writes the CE devices from the kit's KLayout PCell into `build/gds/hbt_cells.gds` |
| `design/driver_2g4/xschemrc` | xschem start-up that loads the kit and the size table |
| `benches/pair_op.tcl` | the operating point that `make pair-op` prints |
| `benches/pair_dc.sp` | the sign-off bench of the pair's largest VCE |
| `benches/pair_sp.tcl` | the sign-off bench of the pair's input reflection and P to N balance |
| `benches/sp.tcl` | the sign-off bench of the block's S-parameters, supply current and largest VCE |
| `benches/startup.tcl` | the sign-off bench of the block's power-on |
| `benches/cm_kick.tcl` | the sign-off bench of the block's common-mode kick with bond wires in both rails |
| `benches/lsig.tcl` | the sign-off bench of the block's compression point and intercept |
| `benches/monte_carlo.tcl` | the Monte Carlo that `make mc` prints |
| `benches/crossings.tcl` | the crossings run that `make crossings` prints |
| `benches/bench_times.tcl` | the time of each command bench of a `signoff run`, which `make signoff` prints |
| `benches/trim_table.tcl` | the untrimmed gain and the held-code drift that `make study-trim` prints |
| `benches/output_study.tcl` | the output stage study that `make study-output` prints |
| `benches/supply_impedance.tcl` | the supply impedance study that `make study-supply` prints |
| `benches/pair_table.tcl` | the table of schematic against extracted figures that `make study-pair` prints |
| `benches/vcb_common_mode.tcl` | the common-mode impedance study of the CB base node |
| `benches/quasi_saturation.tcl` | the quasi-saturation study of one npn13G2 |
| `checks/layout_rules.py` | the project's own layout rules (guard ring) |
| `checks/bus_resistance.py` | the resistance of the pair's wiring from each port to each HBT terminal |
| `verify/proof.py` | the proof of the tool's gain figures against the kit's `.sp` data |
| `verify/thermal_proof.py` | the transient proof of the thermal branch |
| `verify/transient_y.py` | Y-parameters of one npn13G2 from transient runs |
| `verify/predict.tcl` | the tool's gain figures of an element set in one thermal mode, which the transient proof reads |
| `signoff/driver_2g4.toml` | the sign-off configuration |
| `signoff/driver_2g4.limits.toml` | the locked specification, an exact copy |
| `signoff/pending` | every open item, with its reason |
| `tests/` | tcltest and pytest suites, inputs in `tests/cases/`, deliberate-bug patches in `tests/faults/` |
| `tests/misses` | Tcl test cases that fail for a known reason, each with how it fails and its reason |
| `tests/python_misses` | Python test cases that fail for a known reason, each with its reason |
| `doc/design_review.rst` | the project's review table and the pair's hand calculation |

Build outputs go to `build/`, which is never committed.

## Working on the design

To open the schematic in xschem, start it with the project's start-up file.

    xschem --rcfile design/driver_2g4/xschemrc design/driver_2g4/driver_2g4.sch

To change a size, edit `sizes.tcl` and run `make test`. The netlist and the layout both follow. The CE columns hold two devices a side in each row, so the CE devices per side must be twice the CE rows. The CB row must hold whole ABBA groups of the kit's one-stripe cell. The layout script stops otherwise.

| target | what it does |
| --- | --- |
| `make pair-op` | netlists `cascode_pair` and prints the collector current and collector-emitter voltage of every HBT at tt, 27 C |
| `make netlist` | xschem netlists `cascode_pair` and `driver_2g4` into `build/netlist/` |
| `make test-tcl` | runs the tcltest suites |
| `make test-python` | runs the pytest suites |
| `make layout` | Magic writes `build/gds/cascode_pair.gds` |
| `make check-layout` | runs `checks/layout_rules.py` on the layout |
| `make check-buses` | prints the resistance from each port of the pair to each HBT terminal, and the largest base, emitter and collector figures |
| `make study-pair` | prints the pair's input capacitance, Sdd11, P to N balance and wiring capacitance at tt, 27 C, schematic against extracted |
| `make study-supply` | prints the block's supply impedance behind the bond wires at tt, 27 C, with its peak and Q |
| `make mc N=200` | runs the sp bench on N mismatch samples at tt, 27 C, each trimmed with its own draw, and prints the mean, sigma and worst sample of the gain and the offset |
| `make crossings` | runs the sp and lsig benches at the six resistor and transistor crossings and prints every figure against its row |
| `make study-trim` | prints the untrimmed gain at codes 0, 7, 8 and 15, the trim span and step, and the drift at the held code, at every corner and at 0, 27 and 85 C |
| `make study-output` | prints OP1dB, saturated output, gain, S11, NF, k, cm_mu, supply current and the pull-down gate's time constants of the class-A and pull-down output stages |
| `make study-vcb` | prints the common-mode impedance into the CB base node at tt, 27 C |
| `make study-saturation` | prints where one npn13G2 enters quasi-saturation, at each corner and at 0, 27 and 85 C |
| `make proof` | runs the proof at the three corners and three temperatures and prints its table |
| `make proof-thermal` | runs the transient proof of the thermal branch at its six frequencies and prints its table |
| `make proof-thermal-2g4` | runs the transient proof at 2.4 GHz only, as CI does |
| `make signoff` | runs `signoff run signoff/driver_2g4.toml` |

While you work, `signoff run signoff/driver_2g4.toml --only drc,lvs,pex` judges the layout alone, and `signoff sim signoff/driver_2g4.toml pair --corner tt` prints what the pair bench measures.

Every target that runs a tool first checks the kit. When `PDK_ROOT` is unset or holds no `ihp-sg13g2`, make stops with one line that names `PDK_ROOT`. A netlist or layout whose recipe failed is deleted, and so is a netlist in which xschem reports a missing symbol, so you can run make again with the right kit and no `make clean`.

## Running the tests

`tclsh tests/all.tcl` runs every `tests/*.test` file, each in a tclsh of its own, and prints one line for each file with the count of its tests. A file fails when a test fails or is skipped, when it stops with an error, and when it exits before tcltest prints its count. The runner exits non-zero when any file fails and names the failing files on its last line. To run the files of another folder, give the folder as its argument. To run one file while you work, run it directly, as in `tclsh tests/pair.test`.

`make test` ends its test part with one line, starting `tests:`, that counts the Tcl tests with their passes, failures, listed misses and skips, and the Python tests with theirs. The step fails the run when a Tcl test fails that is not a listed miss, or when a Python test fails, errs or is skipped.

A Python test case that fails for a known reason is listed in `tests/python_misses`, one line with the file, the test with its case in brackets and the reason. `tests/listed_misses.py` marks such a case as a strict xfail, so the count takes it as a listed miss and pytest fails the run once it passes. An xfail marked any other way counts as a skip and fails the run. A line that names a case the test does not hold stops the collection.

A test that fails for a known reason stays in the suite and is listed in `tests/misses`. Each line gives the file, the test, how it fails and the reason, as in `extract.test extract-ft result f_T of the .sp data ...`. How it fails is always `result`, which means that the test fails by its own result check. The runner prints such a test as a MISS line with its reason and does not fail on it. It fails the run on a failing test that is not listed, and on a listed test that no longer fails. It also fails the run on a listed test that fails any other way, such as an error in its body, a wrong return code, a failed setup or cleanup, or wrong output, and the file's FAIL line then names the test and the first line of the error. A new bug in a listed test therefore can't hide behind its old reason.

The pytest suites hold the CE and CB equations against nodal solutions of Fig. 1 in numpy, the invariants and the mixed-mode reduction against scikit-rf, and the bus resistance check against hand calculations. They hold the `sp` bench's mixed-mode k and mu against scikit-rf and its supply current against the sum of the block's branch currents, and they put the lumped bus resistances into a copy of the extracted pair, and test the layout check, the netlist rule of the Makefile and the Tcl runner itself. Some of these tests run make or the runner on a copy of the project in `build/tests/`, with a planted bug from `tests/faults/` or a stand-in tool from `tests/cases/`.
