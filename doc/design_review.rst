driver_2g4 design review record
===============================

This record keeps the findings of the plan's design review and of the
second review's cases, with what the project did about each, and the hand
calculations behind the sizes in ``design/driver_2g4/sizes.tcl``. The
findings come from "Design review of the drive-compass plan", section
Findings. The cases come from the issue "Cases from a second review of the
plan". A row whose test or run does not exist yet names its row in
``signoff/pending``.

Cascode pair sizing
-------------------

The pair is sized by hand calculation from the plan's budget ("drive-compass
architecture", section Budget) and the npn13G2 model card of the kit. Each
emitter stripe is 0.07 x 0.90 um, and the emitter length of a group is its
stripe count times 0.90 um (finding R9). The sizing counts stripes, so a
side of 24 stripes has the same emitter area and rex whether it is drawn as
24 devices of one stripe or 4 devices of six.

.. list-table:: Inputs
   :header-rows: 1

   * - quantity
     - value
     - source
   * - tail current per side, tt, 27 C, mid code
     - 3.2 mA
     - budget
   * - thermal voltage at 27 C
     - 25.86 mV
     - kT/q at 300.15 K
   * - intrinsic emitter resistance of a side, re = VT / I
     - 8.08 ohm
     - the two rows above
   * - half the degeneration resistor, RE/2
     - 10 ohm, 9 to 11 ohm over the rppd corners
     - budget, with rppd sheet resistance 234, 260 and 286 ohm/sq
   * - emitter resistance of one stripe, VBIC RE = 7.13 ohm x 4 / Nx at Nx = 1
     - 28.5 ohm at hbt typ, 36.2 ohm at wcs, 20.8 ohm at bcs
     - model card, corner factors 1.27 and 0.73
   * - temperature factor of RE, (T / 300.15 K) ^ -0.42
     - 1.040 at 0 C, 0.929 at 85 C
     - model card, XRE = -0.42

Finding R2 asks that rex stay under 10 percent of the emitter impedance
RE/2 + re + rex, so that the plus or minus 27 percent of VBIC's RE between
hbt corners moves the gain little. With the PTAT tail, re holds its value
over temperature. The worst case is the crossing of res bcs and hbt wcs at
0 C, where RE/2 is smallest and rex largest.

.. list-table:: rex of one CE side against the emitter impedance
   :header-rows: 1

   * - stripes per side
     - rex at tt, 27 C
     - share at tt, 27 C
     - rex at hbt wcs, 0 C
     - share at res bcs, hbt wcs, 0 C
   * - 20
     - 1.43 ohm
     - 7.3 percent
     - 1.88 ohm
     - 9.9 percent
   * - 24
     - 1.19 ohm
     - 6.2 percent
     - 1.57 ohm
     - 8.4 percent

Twenty stripes per side would meet the rule with no margin at the crossing,
so each CE side takes 24 stripes, 21.6 um of emitter in all, as four
devices of six stripes. Each device then carries 0.8 mA, 0.133 mA a stripe.
The ``make pair-op`` operating point at tt, 27 C gives 0.7990 mA and a VCE of
0.935 V for every CE device.

The CB side needs no low emitter resistance, since its rex only adds to the
low impedance at the CE collectors. It takes 4 units per side at 0.8 mA
each, so that the capacitance that the CB collectors add to the load node
stays small. At zero bias the model card gives a unit cjc of 0.38 fF, cjep
of 0.89 fF, cbco of 0.59 fF and cjcp of 1.50 fF, about 3.4 fF in all, so 4
units add about 13.5 fF at most to each output. The ``make pair-op`` operating
point gives 0.798 mA and a VCE of 1.207 V for every CB unit, with
the CB bases at 2.35 V.

The CE devices stand in four columns, P N N P, in two rows, so each side
has one device in each row of each of its two columns and both sides share
one centroid. The CB row holds whole ABBA groups of the kit's one-stripe
cell. Each row carries one tied dummy of one stripe at each end. The next
section gives the layout and what its wiring costs.

.. list-table:: The pair
   :header-rows: 1

   * - group
     - devices
     - stripes a device
     - rows
     - current per device
   * - CE, each side
     - 4
     - 6
     - 2, columns P N N P
     - 0.8 mA
   * - CB, each side
     - 4
     - 1
     - 1, ABBA
     - 0.8 mA
   * - dummies
     - 6
     - 1
     - one at each end of each row
     - none

The pair's input wiring
-----------------------

Findings R11, R12, R17 and R19 of the design review concern the first
pair that was drawn, 24 CE units of one stripe per side with meshed base
and emitter buses. Its input wiring spent most of the block's S11 margin,
and its P and N sides differed by large opposing couplings. The pair is
now drawn with four CE devices of six stripes per side, made by the kit's
KLayout PCell, so the emitter area and rex of the hand calculation stay
the same with far fewer routes.

The CE devices stand in four columns, P N N P, in two rows. Each base bar
runs out sideways to a trunk on Metal2: the INP trunks stand outside the P
columns and join under the array on a bus of Metal4 and Metal5, and the
INN trunk stands on the centre line. The emitter plates of each column
join on a Metal3 lane, the P lanes run on to an EP bus above the rows, and
the N lanes join across the centre line between the rows. Each collector
pair rises on a Metal4 lane to its midpoint bus. The lanes of the left
half are the mirror of those of the right half, and no base bus runs over
an emitter bus.

The INN exit and the two EN exits leave the cell under the INP bus, with a
VSS plate on Metal3 between the two. A route that crosses no net of the
other side is not possible inside the cell: the P columns stand on both
sides of the N columns, so the join of the INP trunks encloses the N nets.
After extraction INP has 0.17 fF to INN and 0.26 fF to EN. The crossing
stays open in ``signoff/pending`` as ``brief:layout:pair_input_crossing``.

The table gives the first pair and the redrawn pair at tt, 27 C. Each
column comes from ``make study-pair``, which runs the ``pair_sp`` bench
through ``signoff sim`` on the schematic and on signoff's extraction. The
first pair's columns come from that target run on commit cebd182 with
this commit's bench and table script. The bus resistances come from
``checks/bus_resistance.py`` on each pair's GDS, as the lumped resistance
from the port to all terminals of one kind on the net. The mismatch rows
come from ``signoff sim signoff/driver_2g4.toml pair_sp --corner tt --at
temp=27 --samples 20``.

.. list-table:: The first pair against the redrawn pair, tt, 27 C
   :header-rows: 1

   * - quantity
     - first pair, schematic
     - first pair, extracted
     - redrawn, schematic
     - redrawn, extracted
   * - HBT instances (CE, CB, dummies)
     - 66 (48, 8, 10)
     - 66
     - 22 (8, 8, 6)
     - 22
   * - input capacitance of a side, other ports shorted
     - 86.3 fF
     - 283.2 fF
     - 85.6 fF
     - 117.2 fF
   * - pair_cin_ff, differential sense
     - 128.7 fF
     - 446.3 fF
     - 127.3 fF
     - 149.0 fF
   * - INP to INN wiring
     - none
     - 89.3 fF
     - none
     - 0.17 fF
   * - INP to EN and INN to EP wiring
     - none
     - 64.7 and 23.3 fF
     - none
     - 0.26 and 0.02 fF
   * - Sdd11 at 1.5, 2.4 and 3.5 GHz
     - -30.4, -26.3, -23.0 dB
     - -19.6, -15.6, -12.5 dB
     - -30.5, -26.4, -23.1 dB
     - -29.1, -25.0, -21.8 dB
   * - pair_imbalance_pct
     - 0
     - 2.17
     - 0
     - 0.22
   * - pair_imbalance_pct over 20 mismatch samples
     - not run
     - 2.02 to 2.51, sigma 0.14
     - not run
     - 0.04 to 0.59, sigma 0.17
   * - pair_s11_db over 20 mismatch samples
     - not run
     - -12.53 to -12.43 dB, sigma 0.03 dB
     - not run
     - -22.34 to -21.26 dB, sigma 0.24 dB
   * - base bus, INP and INN
     - none
     - 0.99 and 0.92 ohm
     - none
     - 1.72 and 0.95 ohm
   * - emitter bus, EP and EN, the four emitters of a side tied together
     - none
     - 0.47 and 0.45 ohm
     - none
     - 0.58 and 0.58 ohm
   * - CB base bus, VCB
     - none
     - 3.77 ohm
     - none
     - 2.29 ohm
   * - collector bus, OUTP and OUTN
     - none
     - 4.50 and 4.71 ohm
     - none
     - 3.03 and 3.24 ohm
   * - midpoint, CE collectors to CB emitters, midp and midn
     - none
     - 2.16 and 2.25 ohm
     - none
     - 2.52 and 2.14 ohm

The review gave 1.45 percent for the first pair's imbalance, taken on the
CE transadmittance alone. ``pair_imbalance_pct`` takes each input to its
own output, through the CB device and the output wiring, and reads 2.17
percent on the same pair.

Over the corners and 0, 27 and 85 C, ``signoff sim signoff/driver_2g4.toml
pair_sp`` on the redrawn pair gives a largest ``pair_s11_db`` of -20.59 dB
at slow, 85 C, and a largest ``pair_imbalance_pct`` of 0.23 at fast, 85 C.
Both own rows hold at every corner.

The redraw took two recorded attempts. The first, with trunks of 1.0 um
and base runs at the height of the device's base bar, met both rows
(-20.86 dB and 0.24 at their worst corners) but left 4.45 ohm on the INP
base bus. The second widened the trunks to 1.6 um and the base runs to
1.2 um outside the device, and doubled the INP bus on Metal5, which brought
INP to 1.72 ohm and INN from 3.34 to 0.95 ohm for 9 fF more on INP.

Signoff's extraction leaves these bus resistances out (finding R12). The
test ``test_bus_resistance_netlist.py`` puts each lumped resistance into a
copy of the extracted netlist, in series at its port, or between the CE
collectors and the CB emitters for a midpoint. With these lumped figures
the pair's gain at 2.4 GHz falls by 0.25 dB at tt, 27 C, and Sdd11 at 2.4
GHz rises by 0.15 dB. The hand calculation gives -0.26 dB from the lumped
0.58 ohm against 19.3 ohm of emitter impedance per side. The other
resistances sit in series with a current source or with the small base
current.

The lumped emitter figure ties the four emitters of a side together, so
it keeps only the nearest device's path and equals that device's own
per-terminal figure. It understates the emitter buses. In the check's
per-terminal lines the far emitters of each side read several ohm, and
the far P column reads highest because it sits behind the Metal3 EP bus.
The fall of 0.25 dB and the hand calculation therefore hold only for four
emitters tied at the nearest device, and the pair as drawn loses more
gain. The check also takes each terminal's own metal as one node, so
where a lane passes through a device's emitter plate on its way to the
next device, that plate adds no resistance to the farther devices'
figures.

The kit draws HBT mismatch for each instance whatever its Nx (finding
R19), so the redraw's 22 instances spread Sdd11 and the imbalance more
than the first pair's 66, as the mismatch rows show. The gain rows under
mismatch wait for the ``sp`` bench and its Monte Carlo.

The driver_2g4 schematic
------------------------

``design/driver_2g4/driver_2g4.sch`` holds the whole block around the
``cascode_pair`` cell. Every device is a kit primitive and every size
comes from ``design/driver_2g4/sizes.tcl``.

.. list-table:: Stages of the schematic
   :header-rows: 1

   * - stage
     - devices
     - value at tt, 27 C
   * - input terminations
     - RTP and RTN, rppd 10 x 1.655 um, to the node inbias
     - 50 ohm each
   * - input bias
     - divider RIB1 and RIB2 with the cmim CIB of 2 pF
     - 1.35 V
   * - degeneration
     - RE, rppd 20 x 2 um, between EP and EN
     - 29.5 ohm
   * - tails
     - per side a fixed sg13_hv_nmos of 24 units and bits of 1, 2, 4 and 8
       units, each bit behind a switch on TRIM0 to TRIM3
     - (24 + code) units of about 0.1 mA
   * - loads
     - RLP and RLN, rppd 4 x 2.5 um
     - 180 ohm
   * - CB bases
     - divider RVB1 and RVB2 into vcb_filter with the cmim CVB of 2 pF,
       and the damping rppd RVD from vcb_filter to the bases
     - 2.38 V, 500 ohm of damping
   * - followers
     - QFP and QFN, npn13G2 of Nx = 4, collectors through RDP and RDN,
       DC sinks MFP and MFN of 13 units
     - 1.4 mA in each sink, 70 ohm drop resistors
   * - output pull-downs
     - MPDP on OUTP and MPDN on OUTN, sg13_hv_nmos of 200/0.45 um in 20
       fingers. The cmim CPDP of 22 x 22 um couples OUTN to the gate of
       MPDP, and CPDN couples OUTP to the gate of MPDN. RPDP and RPDN,
       rppd 2 x 2 um, bias the gates from pd_bias, the diode-connected
       replica MPDB of 36/0.45 um. MP8 and MP9 feed the replica four times
       the follower mirror's unit current
     - see section The output pull-down
   * - PTAT reference
     - QREF and 8 units QPTAT1 to QPTAT8 over RPTAT, pmos mirror MP1 and
       MP2, RC2 in the collector of the 8 units
     - 105 uA
   * - flat reference
     - QCTAT and the nmos MNC hold one Vbe across RCTAT, with RC3 and the
       cmim CCOMP on the loop. MP6 adds 60 percent of that current to 40
       percent of the PTAT current from MP7
     - 104 uA into the follower mirror MNF
   * - start-up
     - RST pulls the node start up, MSU pulls ptat_gate down while start
       is high, MSS pulls start down once the tail mirror carries current
     - start at 0.08 V when running
   * - supply decoupling
     - 3 cmim of 50 x 50 um from VCC to VSS, and 12 more through RDD
     - 11.4 pF direct, 45.5 pF through 12 ohm

The bias loop and its mirrors use sg13_hv_pmos with their wells on VCC.
A delta-Vbe reference that sets its own current needs a current that is
turned round from VCC to the HBT pair, which no npn or nmos of the kit
gives, so the plan's list of primitives gains the hv pmos. The tail DAC
switches its bits at the drain, where a switch on at 3.3 V drops a few
tens of mV, so the bits need no inverted TRIM line.

Two resistors in the bias keep the breakdown rule. At tt, 27 C, RC2
drops 0.73 V between the PTAT mirror and the collectors of the 8 units,
and RC3 drops 0.73 V between the gate of MNC and the collector of QCTAT.
Without them those HBTs would sit at 1.98 and 1.92 V of VCE. The dividers carry about
0.2 mA each, because the base currents of the CE and CB pairs at the slow
corner and 85 C pulled a divider of twice the impedance 0.23 V low and
left the tails 0.36 V of headroom at code 15.

The flat reference takes about the share of each current that cancels
their slopes at 27 C. Its current rises by 5.6 percent from 0 to 85 C,
while the tails' reference carries 95, 105 and 126 uA at tt and 0, 27
and 85 C. Both follow the resistor corner, so the fast corner raises them
by about a tenth. These figures come from ``.op`` runs of the schematic
netlist at code 8 before the output pull-down, which takes its replica's
feed from the same flat reference.

Figures of the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The table comes from ``signoff run signoff/driver_2g4.toml --only spec``
on the schematic with the output pull-down, each corner at the code of
its calibration at 27 C held at 0 and 85 C.

.. list-table:: driver_2g4 schematic at the code of the calibration at 27 C
   :header-rows: 1

   * - corner, temperature
     - code
     - gain_db
     - s11_max_db
     - k_min
     - mu_min
     - cm_mu_min
     - zout_real_min_ohm
     - idd_ma
     - vce_max_v
   * - tt, 0 C
     - 8
     - 16.11
     - -24.12
     - 270.5
     - 1.68
     - 1.66
     - 26.0
     - 16.02
     - 1.355
   * - tt, 27 C
     - 8
     - 16.00
     - -24.05
     - 261.9
     - 1.68
     - 1.69
     - 26.0
     - 16.65
     - 1.249
   * - tt, 85 C
     - 8
     - 15.75
     - -23.88
     - 245.1
     - 1.68
     - 1.78
     - 26.0
     - 18.04
     - 1.231
   * - slow, 0 C
     - 8
     - 16.14
     - -21.64
     - 246.2
     - 1.65
     - 1.80
     - 25.3
     - 14.67
     - 1.339
   * - slow, 27 C
     - 8
     - 16.01
     - -21.60
     - 238.4
     - 1.65
     - 1.85
     - 25.3
     - 15.26
     - 1.236
   * - slow, 85 C
     - 8
     - 15.73
     - -21.45
     - 224.3
     - 1.65
     - 1.96
     - 25.3
     - 16.51
     - 1.244
   * - fast, 0 C
     - 9
     - 16.10
     - -23.27
     - 308.7
     - 1.67
     - 1.53
     - 25.2
     - 17.79
     - 1.409
   * - fast, 27 C
     - 9
     - 15.99
     - -23.21
     - 299.7
     - 1.71
     - 1.56
     - 26.4
     - 18.51
     - 1.302
   * - fast, 85 C
     - 9
     - 15.76
     - -23.12
     - 280.6
     - 1.70
     - 1.64
     - 26.5
     - 20.09
     - 1.235

Every row of the specification that the ``sp`` bench measures holds on
the schematic at every corner and temperature. The gain lies from 15.73
to 16.14 dB and falls by 0.33 to 0.41 dB from 0 to 85 C at the held
code. The largest VCE, 1.409 V at fast, 0 C, is one of the 8 PTAT units.
The least real part of the differential output impedance, 25.2 ohm at
fast, 0 C, shows that the pull-downs' cross-coupled drive leaves the
output a positive resistance up to 30 GHz. The supply current reaches
20.09 mA at fast, 85 C, within the budget's 20.5 mA.

Supply impedance
~~~~~~~~~~~~~~~~

``make study-supply`` drives a test current between the block's VCC and
VSS with 1 nH and 0.1 ohm of bond wire in each rail to an ideal 3.3 V
source, at tt, 27 C and code 8, with the block's own devices biased. The
impedance peaks at 12.25 ohm at 0.827 GHz, and its half-power band runs
from 0.484 to 1.524 GHz, a Q of 0.80. A plain cmim of 15 pF with the same
wires rings at about 0.9 GHz with a Q near 60 (finding R16), so the 12
ohm in series with 45.5 pF brings the Q near 1 as the plan asks. The
``cm_kick`` bench of section Trim calibration and common-mode kick judges
the ringing in a transient.

.. list-table:: Findings on the block's schematic
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - With one PTAT reference for every sink, the followers and the bias
       rise with the tails, and Idd reaches 23.6 mA at fast, 85 C and code
       15.
     - high
     - Only the tails are PTAT. The follower sinks take the flat
       reference, and the bias branches stay small.
     - ``tests/test_driver_idd.py``. From tt, 27 C to fast, 85 C at code
       8 the tails rise by a factor of 1.316, the followers with their
       pull-downs by 1.103 (the fast corner's resistors) and the bias by
       1.165. idd_ma is 19.84 mA there, and 21.54 mA at code 15 from
       ``signoff sim
       signoff/driver_2g4.toml sp --corner fast --schematic --samples 0
       --at temp=85 --at code=15``.
   * - R14
     - The sizing command sized the gain stage on the load and could not
       return the driver's own currents.
     - medium
     - ``drive-compass size --output follower`` sizes the follower from the
       load swing and the gain stage behind RL in parallel with the
       follower's input.
     - ``tests/size_follower.test`` and section Sizing, where the tail
       current differs from the block's by 32 percent and the reason is
       given.
   * - R15
     - With the start-up circuit removed, an ``.op`` from zero node
       voltages can land on the zero-current state and agree with a ramp
       that stays off.
     - medium
     - The ``startup`` bench holds a fast ramp, a slow ramp and an ``.op``
       from a zero-current nodeset against an ``.op`` from a nodeset at
       the working point.
     - The ``startup`` bench in ``signoff run``. On the schematic every
       deck gives the working point's current at every corner and
       temperature, 16.655 mA at tt, 27 C. The fault ``no_startup`` is
       planted and not caught, as case 2 below says.
   * - R16
     - A plain cmim of 15 pF with 1 nH in each rail rings at 0.92 GHz with
       a Q of 58.
     - medium
     - 45.5 pF of the decoupling sits behind a 12 ohm rppd, beside 11.4 pF
       direct.
     - ``make study-supply``: a peak of 12.25 ohm at 0.827 GHz with a Q of
       0.80. The ``cm_kick`` bench, whose test finds no ringing to fit on
       the block's rail and a Q of 5.60 for a copy with a plain cmim
       (section Trim calibration and common-mode kick).
   * - R18
     - The model's own vbe and vbc read a device at 1.55 V as 1.39 V.
     - high
     - ``vce_max_v`` is the difference of each HBT's terminal node
       voltages, over every npn13G2 of the block, found through the
       subcircuit hierarchy.
     - The tcltests ``sp-second-vce-op``, which holds the figure against a
       separate ``.op`` of the device it names, and
       ``netlist-driver-against-ngspice``, which holds the nodes of all 34
       HBTs against ngspice's own expansion.

Trim calibration and common-mode kick
-------------------------------------

A part is trimmed once, at test and at 27 C. ``compass/calibrate.tcl``
runs the sp bench at 27 C for the corner or mismatch sample, bisects
over the 16 codes towards 16.0 dB and ends on the nearest code, and the
sp, startup and cm_kick benches hold that code at 0, 27 and 85 C.

The first table comes from ``make study-trim`` on the schematic with the
output pull-down, RE of 29.5 ohm and RL of 180 ohm. Each code moves the
gain by 0.101 to 0.102 dB, under the budget's 0.2 dB step, and the 15
codes span 1.51 to 1.53 dB.

.. list-table:: Untrimmed gain in dB at 2.4 GHz
   :header-rows: 1

   * - corner
     - temperature
     - code 0
     - code 7
     - code 8
     - code 15
   * - tt
     - 0 C
     - 15.167
     - 16.009
     - 16.114
     - 16.685
   * - tt
     - 27 C
     - 15.055
     - 15.896
     - 16.001
     - 16.571
   * - tt
     - 85 C
     - 14.805
     - 15.644
     - 15.749
     - 16.317
   * - slow
     - 0 C
     - 15.194
     - 16.032
     - 16.137
     - 16.707
   * - slow
     - 27 C
     - 15.068
     - 15.905
     - 16.010
     - 16.581
   * - slow
     - 85 C
     - 14.781
     - 15.620
     - 15.726
     - 16.304
   * - fast
     - 0 C
     - 15.048
     - 15.899
     - 16.005
     - 16.578
   * - fast
     - 27 C
     - 14.947
     - 15.795
     - 15.901
     - 16.473
   * - fast
     - 85 C
     - 14.723
     - 15.566
     - 15.671
     - 16.239

Both rails keep a margin. The search ends on code 8 or 9 at every corner,
6 or 7 codes from the nearer rail, and on codes 5 to 11 for the 20
mismatch samples. At 27 C code 15 lies 0.47 dB above 16.0 dB at the fast
corner and code 0 lies at least 0.93 dB below it, so the trim
still reaches 16.0 dB with an extraction loss of up to 0.47 dB at the
corners. Section Crossings gives the resistor and transistor crossings.

The second table comes from the same run. The drift at the held code
from 27 C to 85 C reaches -0.284 dB at slow, 85 C and -0.252 dB at tt,
past the budget's 0.25 dB. Before the pull-down it was -0.148 dB at
most. The pull-down's current is flat, and its transconductance falls
with the mobility as the temperature rises, so the cross-coupled gain
boost falls too. The gain window still holds, at 15.726 dB, and the
excess stays open as ``brief:budget:gain_drift``.

.. list-table:: Gain at the code held from 27 C
   :header-rows: 1

   * - corner
     - code
     - 0 C
     - 27 C
     - 85 C
     - drift to 0 C
     - drift to 85 C
   * - tt
     - 8
     - 16.114 dB
     - 16.001 dB
     - 15.749 dB
     - +0.113 dB
     - -0.252 dB
   * - slow
     - 8
     - 16.137 dB
     - 16.010 dB
     - 15.726 dB
     - +0.127 dB
     - -0.284 dB
   * - fast
     - 9
     - 16.098 dB
     - 15.994 dB
     - 15.765 dB
     - +0.104 dB
     - -0.230 dB

``signoff run`` on the schematic gives the same codes and gains through
the sp bench, and the 20 mismatch samples at tt, 27 C lie from 15.95 to
16.05 dB, each trimmed with its own draw.

The ``cm_kick`` bench puts 1 nH and 0.1 ohm of bond wire in each of VCC
and VSS, kicks both inputs with 300 uA for 200 ps and lets the block ring
for 20 periods of the slowest mode of its sweep. At every corner that mode
is the peak of the supply impedance. The table comes from the same
``signoff run``.

.. list-table:: Common-mode kick at the held code
   :header-rows: 1

   * - corner
     - slowest mode at 27 C
     - cm_decay_ratio at 0 C
     - at 27 C
     - at 85 C
   * - tt
     - 0.809 GHz
     - 0.000785
     - 0.000780
     - 0.000795
   * - slow
     - 0.836 GHz
     - 0.000913
     - 0.000902
     - 0.000912
   * - fast
     - 0.749 GHz
     - 0.000568
     - 0.000567
     - 0.000593

The row's 0.1 holds by three orders of magnitude, but the figure does not
tell the block from a copy whose decoupling is a plain cmim. In
``tests/cm_kick.test`` at tt, 27 C the copy's rail rings at 0.47 GHz with
a fitted Q of 5.60, while the block's rail shows no ringing to fit, yet
the copy reads 0.000093 against the block's 0.000780. The common-mode
output moves by 5.6 mV from the kick, and its
envelope in the last period is the tail mirror's gate settling with a
time constant of about 8 ns, which the copy's longer window lets settle
further. The test that expects the copy to read higher is a listed miss,
and ``brief:bench:cm_kick_figure`` keeps it open. The plain copy's Q of
5.60 also stands far from the Q of 58 of finding R16, because the
block's own devices and the ports load the rails.

Large signal and noise
----------------------

The table comes from ``signoff run signoff/driver_2g4.toml --only spec``
on the schematic with the output pull-down, each bench at the code of
its calibration at 27 C. The specification asks OP1dB at 0 and 85 C
only, so the lsig bench runs at those two.

.. list-table:: OP1dB, supply current, OIP3 and NF of the schematic
   :header-rows: 1

   * - corner
     - temperature
     - op1db_dbm
     - psat_dbm
     - idd_ma at rest
     - idd_p1db_ma
     - oip3_dbm
     - nf_db
   * - tt
     - 0 C
     - +4.67
     - +6.11
     - 16.02
     - 17.68
     - 15.96
     - 6.62
   * - tt
     - 27 C
     -
     -
     - 16.65
     -
     -
     - 6.96
   * - tt
     - 85 C
     - +4.75
     - +6.01
     - 18.04
     - 19.27
     - 16.46
     - 7.59
   * - slow
     - 0 C
     - +4.00
     - +5.45
     - 14.67
     - 16.15
     - 15.26
     - 6.67
   * - slow
     - 27 C
     -
     -
     - 15.26
     -
     -
     - 7.00
   * - slow
     - 85 C
     - +3.74
     - +5.27
     - 16.51
     - 17.53
     - 15.45
     - 7.63
   * - fast
     - 0 C
     - +5.40
     - +6.73
     - 17.79
     - 19.62
     - 16.77
     - 6.60
   * - fast
     - 27 C
     -
     -
     - 18.51
     -
     -
     - 6.93
   * - fast
     - 85 C
     - +5.77
     - +6.73
     - 20.09
     - 21.50
     - 17.50
     - 7.57

OP1dB holds the budget's +3 dBm at every corner and temperature, least
at slow, 85 C, and the row ``op1db_dbm`` on the schematic left
``signoff/pending``. At the compression point the class-AB pull-downs
draw 1.02 to 1.82 mA more than at rest, 21.50 mA at fast, 85 C, which
the idd_ma row, judged at rest, does not see. The noise figure holds the
stretch row's 8 dB everywhere, at most 7.63 dB at slow, 85 C, where the
class-A block gave 7.30 dB.

The output pull-down
--------------------

Findings R28 to R33 asked for an active pull-down on each output, sized
from a study of OP1dB against supply current before any layout of the
block. ``design/driver_2g4/driver_2g4.sch`` draws it from kit
primitives, and ``sizes.tcl`` holds its sizes.

Each output keeps a DC sink, cut from 41 to 13 units, and gains a
pull-down, MPDP on OUTP and MPDN on OUTN, an sg13_hv_nmos of 200/0.45 um
in 20 fingers. The cmim CPDP couples OUTN to the gate of MPDP, and CPDN
couples OUTP to the gate of MPDN, so each pull-down pulls hardest while
its own output falls. RPDP and RPDN, rppd of 294 ohm, bias the gates
from pd_bias, where the replica MPDB of 36/0.45 um is diode-connected.
MP8 and MP9 feed the replica four times the follower mirror's unit
current, taken from the same flat reference as the DC sinks, so the
pull-down's rest current follows the replica and the flat reference and
not a fixed gate voltage.

The rest current follows the mirror. The follower mirror's unit carries
0.108 mA at tt, 27 C (the study's DC sink of 13 units reads 1.409 mA), so
the replica gets 0.434 mA and the mirror ratio of 200/36 gives 2.41 mA in
each pull-down by hand. The study's ``.op`` reads 2.92 mA. The
pull-down's drain sits at the output's DC level, well above the
replica's, so channel-length modulation is the likely cause.
A side thus draws 4.33 mA at rest, against 4.44 mA in the class-A sink.

The gate's bias settles through RPDP into pd_bias, which the two gates
share. For the common mode, which a rectified drive moves, each gate sees
its 294 ohm in series with twice the replica's 1 / gm, into the cmim and
the gate's own capacitance. At tt, 27 C the study's ``.op`` gives 2.81 mS,
0.730 pF and 0.226 pF, so the time constant is 0.96 ns by hand against
1.26 ns from the small-signal run. The hand figure leaves out the
capacitance of pd_bias itself, and ``output-study-common-against-hand``
holds the simulated figure at 1.0 to 1.6 times it. A replica fed with one
unit, as first sized, left the common-mode time constant several times
2 ns, so the feed is four units and the bias resistor small. The
differential-mode time constant, in which pd_bias stays still, is 0.26
ns.

Sizing
~~~~~~

``make study-output`` (``benches/output_study.tcl``) runs each stage at
code 8 at slow and fast at 0 and 85 C, at tt, 27 C and at the resistor
crossing of finding R32 (res bcs, hbt wcs, mos ff, cap typ, 85 C) at code
15. The class-A stage is the block before this change, and its figures
reproduce finding R28 within 0.05 dB. The table below comes from one run
of ``make study-output JOBS=4`` on this commit's schematic, whose runs
took 850 s.

.. list-table:: Output stages at code 8, large signal and current
   :header-rows: 1

   * - stage
     - condition
     - op1db_dbm
     - psat_dbm
     - idd_ma at rest
     - idd_p1db_ma
     - sink mA
     - pull-down mA
   * - class_a
     - slow, 0 C
     - -1.35
     - +0.67
     - 14.4
     - 14.42
     - 4.012
     -
   * - class_a
     - slow, 85 C
     - -0.95
     - +1.35
     - 16.56
     - 16.59
     - 4.2
     -
   * - class_a
     - tt, 27 C
     - -0.52
     - +1.57
     - 16.45
     - 16.48
     - 4.437
     -
   * - class_a
     - fast, 0 C
     - +0.15
     - +2.05
     - 17.21
     - 17.24
     - 4.815
     -
   * - class_a
     - fast, 85 C
     - +0.53
     - +2.7
     - 19.86
     - 19.89
     - 5.022
     -
   * - class_a
     - crossing, 85 C, code 15
     - +0.8
     - +2.94
     - 21.9
     - 21.93
     - 5.11
     -
   * - class_a_large
     - slow, 0 C
     - +0.09
     - +1.77
     - 16.15
     - 16.19
     - 4.89
     -
   * - class_a_large
     - slow, 85 C
     - +0.55
     - +2.43
     - 18.4
     - 18.44
     - 5.118
     -
   * - class_a_large
     - tt, 27 C
     - +0.92
     - +2.63
     - 18.39
     - 18.43
     - 5.408
     -
   * - class_a_large
     - fast, 0 C
     - +1.46
     - +3.11
     - 19.32
     - 19.37
     - 5.869
     -
   * - class_a_large
     - fast, 85 C
     - +2.03
     - +3.79
     - 22.06
     - 22.11
     - 6.121
     -
   * - class_a_large
     - crossing, 85 C, code 15
     - +2.24
     - +3.99
     - 24.13
     - 24.19
     - 6.227
     -
   * - pulldown_150
     - slow, 0 C
     - +3.73
     - +5.27
     - 14.37
     - 15.58
     - 1.274
     - 2.534
   * - pulldown_150
     - slow, 85 C
     - +3.35
     - +5.13
     - 16.27
     - 17.09
     - 1.334
     - 2.52
   * - pulldown_150
     - tt, 27 C
     - +4.68
     - +6.2
     - 16.34
     - 17.68
     - 1.409
     - 2.767
   * - pulldown_150
     - fast, 0 C
     - +5.05
     - +6.85
     - 17.24
     - 18.78
     - 1.529
     - 3.076
   * - pulldown_150
     - fast, 85 C
     - +5.38
     - +6.88
     - 19.56
     - 20.74
     - 1.595
     - 3.04
   * - pulldown_150
     - crossing, 85 C, code 15
     - +5.91
     - +7.31
     - 21.51
     - 22.93
     - 1.624
     - 3.05
   * - pulldown_200
     - slow, 0 C
     - +4.0
     - +5.48
     - 14.67
     - 16.15
     - 1.274
     - 2.689
   * - pulldown_200
     - slow, 85 C
     - +3.74
     - +5.42
     - 16.51
     - 17.53
     - 1.334
     - 2.64
   * - pulldown_200
     - tt, 27 C
     - +4.91
     - +6.38
     - 16.65
     - 18.24
     - 1.409
     - 2.923
   * - pulldown_200
     - fast, 0 C
     - +5.18
     - +6.91
     - 17.61
     - 19.35
     - 1.529
     - 3.261
   * - pulldown_200
     - fast, 85 C
     - +5.66
     - +7.09
     - 19.84
     - 21.23
     - 1.595
     - 3.182
   * - pulldown_200
     - crossing, 85 C, code 15
     - +6.19
     - +7.56
     - 21.78
     - 23.48
     - 1.624
     - 3.184
   * - pulldown_250
     - slow, 0 C
     - +3.92
     - +5.4
     - 14.95
     - 16.49
     - 1.274
     - 2.825
   * - pulldown_250
     - slow, 85 C
     - +3.68
     - +5.39
     - 16.72
     - 17.8
     - 1.334
     - 2.747
   * - pulldown_250
     - tt, 27 C
     - +4.81
     - +6.28
     - 16.93
     - 18.54
     - 1.409
     - 3.059
   * - pulldown_250
     - fast, 0 C
     - +5.15
     - +6.79
     - 17.93
     - 19.7
     - 1.529
     - 3.423
   * - pulldown_250
     - fast, 85 C
     - +5.53
     - +7.0
     - 20.09
     - 21.48
     - 1.595
     - 3.308
   * - pulldown_250
     - crossing, 85 C, code 15
     - +6.06
     - +7.48
     - 22.01
     - 23.74
     - 1.624
     - 3.303

.. list-table:: Output stages at code 8, small signal
   :header-rows: 1

   * - stage
     - condition
     - gain_db
     - s11_max_db
     - nf_db
     - k_min
     - cm_mu_min
     - zout_real_min_ohm
     - vce_max_v
   * - class_a
     - slow, 0 C
     - 15.92
     - -21.34
     - 6.37
     - 105.126
     - 2.054
     - 35.4
     - 1.339
   * - class_a
     - slow, 85 C
     - 15.72
     - -21.15
     - 7.31
     - 91.463
     - 2.207
     - 38.9
     - 1.272
   * - class_a
     - tt, 27 C
     - 15.98
     - -23.62
     - 6.65
     - 116.131
     - 1.863
     - 30.8
     - 1.249
   * - class_a
     - fast, 0 C
     - 16.08
     - -22.97
     - 6.32
     - 153.777
     - 1.636
     - 24.6
     - 1.409
   * - class_a
     - fast, 85 C
     - 15.91
     - -22.82
     - 7.27
     - 132.154
     - 1.743
     - 27.6
     - 1.24
   * - class_a
     - crossing, 85 C, code 15
     - 15.62
     - -21.14
     - 7.55
     - 81.11
     - 2.075
     - 35.7
     - 1.43
   * - class_a_large
     - slow, 0 C
     - 16.02
     - -21.34
     - 6.37
     - 105.281
     - 1.922
     - 32.9
     - 1.339
   * - class_a_large
     - slow, 85 C
     - 15.84
     - -21.15
     - 7.31
     - 91.222
     - 1.955
     - 35.9
     - 1.219
   * - class_a_large
     - tt, 27 C
     - 16.09
     - -23.62
     - 6.65
     - 115.205
     - 1.768
     - 28.4
     - 1.249
   * - class_a_large
     - fast, 0 C
     - 16.18
     - -22.97
     - 6.32
     - 151.222
     - 1.567
     - 22.5
     - 1.409
   * - class_a_large
     - fast, 85 C
     - 16.04
     - -22.82
     - 7.27
     - 129.241
     - 1.65
     - 25.0
     - 1.182
   * - class_a_large
     - crossing, 85 C, code 15
     - 15.71
     - -21.14
     - 7.55
     - 80.638
     - 1.886
     - 33.2
     - 1.375
   * - pulldown_150
     - slow, 0 C
     - 15.98
     - -21.64
     - 6.67
     - 225.652
     - 1.839
     - 26.9
     - 1.339
   * - pulldown_150
     - slow, 85 C
     - 15.59
     - -21.45
     - 7.63
     - 205.276
     - 1.999
     - 26.8
     - 1.251
   * - pulldown_150
     - tt, 27 C
     - 15.87
     - -24.05
     - 6.95
     - 241.586
     - 1.722
     - 27.7
     - 1.249
   * - pulldown_150
     - fast, 0 C
     - 15.89
     - -23.24
     - 6.61
     - 297.122
     - 1.547
     - 25.6
     - 1.409
   * - pulldown_150
     - fast, 85 C
     - 15.57
     - -23.1
     - 7.58
     - 269.564
     - 1.657
     - 28.4
     - 1.221
   * - pulldown_150
     - crossing, 85 C, code 15
     - 15.53
     - -21.49
     - 7.84
     - 175.209
     - 1.875
     - 26.9
     - 1.403
   * - pulldown_200
     - slow, 0 C
     - 16.13
     - -21.64
     - 6.67
     - 246.222
     - 1.801
     - 25.3
     - 1.339
   * - pulldown_200
     - slow, 85 C
     - 15.72
     - -21.45
     - 7.63
     - 224.263
     - 1.956
     - 25.3
     - 1.244
   * - pulldown_200
     - tt, 27 C
     - 15.99
     - -24.05
     - 6.96
     - 261.916
     - 1.693
     - 26.0
     - 1.249
   * - pulldown_200
     - fast, 0 C
     - 16.0
     - -23.24
     - 6.61
     - 319.134
     - 1.527
     - 25.2
     - 1.409
   * - pulldown_200
     - fast, 85 C
     - 15.67
     - -23.1
     - 7.58
     - 289.927
     - 1.634
     - 26.6
     - 1.213
   * - pulldown_200
     - crossing, 85 C, code 15
     - 15.64
     - -21.49
     - 7.85
     - 190.05
     - 1.842
     - 25.3
     - 1.396
   * - pulldown_250
     - slow, 0 C
     - 16.21
     - -21.64
     - 6.68
     - 261.005
     - 1.773
     - 24.2
     - 1.339
   * - pulldown_250
     - slow, 85 C
     - 15.78
     - -21.45
     - 7.63
     - 237.833
     - 1.923
     - 24.2
     - 1.238
   * - pulldown_250
     - tt, 27 C
     - 16.06
     - -24.05
     - 6.96
     - 276.441
     - 1.671
     - 24.8
     - 1.249
   * - pulldown_250
     - fast, 0 C
     - 16.05
     - -23.24
     - 6.61
     - 334.839
     - 1.511
     - 24.8
     - 1.409
   * - pulldown_250
     - fast, 85 C
     - 15.71
     - -23.1
     - 7.58
     - 304.346
     - 1.616
     - 25.3
     - 1.207
   * - pulldown_250
     - crossing, 85 C, code 15
     - 15.69
     - -21.49
     - 7.85
     - 200.609
     - 1.816
     - 24.2
     - 1.39

.. list-table:: Time constants of the pull-down's gate, ns
   :header-rows: 1

   * - stage
     - condition
     - common mode
     - common mode by hand
     - differential mode
   * - pulldown_150
     - slow, 0 C
     - 1.45
     - 1.1
     - 0.28
   * - pulldown_150
     - slow, 85 C
     - 1.57
     - 1.21
     - 0.28
   * - pulldown_150
     - tt, 27 C
     - 1.26
     - 0.99
     - 0.24
   * - pulldown_150
     - fast, 0 C
     - 1.04
     - 0.85
     - 0.21
   * - pulldown_150
     - fast, 85 C
     - 1.14
     - 0.93
     - 0.21
   * - pulldown_150
     - crossing, 85 C, code 15
     - 1.27
     - 1.01
     - 0.22
   * - pulldown_200
     - slow, 0 C
     - 1.44
     - 1.06
     - 0.3
   * - pulldown_200
     - slow, 85 C
     - 1.56
     - 1.15
     - 0.3
   * - pulldown_200
     - tt, 27 C
     - 1.26
     - 0.96
     - 0.26
   * - pulldown_200
     - fast, 0 C
     - 1.04
     - 0.83
     - 0.23
   * - pulldown_200
     - fast, 85 C
     - 1.14
     - 0.91
     - 0.23
   * - pulldown_200
     - crossing, 85 C, code 15
     - 1.26
     - 0.97
     - 0.24
   * - pulldown_250
     - slow, 0 C
     - 1.46
     - 1.04
     - 0.31
   * - pulldown_250
     - slow, 85 C
     - 1.57
     - 1.13
     - 0.32
   * - pulldown_250
     - tt, 27 C
     - 1.28
     - 0.95
     - 0.28
   * - pulldown_250
     - fast, 0 C
     - 1.06
     - 0.82
     - 0.24
   * - pulldown_250
     - fast, 85 C
     - 1.16
     - 0.9
     - 0.25
   * - pulldown_250
     - crossing, 85 C, code 15
     - 1.28
     - 0.96
     - 0.25

The class-A rows give OP1dB of -0.52 dBm at tt, 27 C, -1.35 and -0.95
dBm at slow, 0 and 85 C, and +0.15 and +0.53 dBm at fast, 0 and 85 C,
where finding R28 gave -0.5, -1.3, -1.0, +0.15 and +0.5 dBm. Their
saturated output at tt, 27 C is +1.57 dBm, against +1.75 dBm in the
finding, and the square wave of the 4.437 mA sink through 100 ohm gives
+2.03 dBm by hand, 0.46 dB above the bench. The hand figure holds within
0.5 dB at five of the six conditions. At fast, 0 C the bench reads 0.69
dB under it, which the study lists as a miss, because the hand figure
takes the sink alone as the limit of the swing and the pair's own limit
there was not worked out. The class-A block draws 21.90 mA at the
crossing at code 15, as finding R32 gave.

Class A with 50-unit sinks reaches +0.09 dBm at slow, 0 C and draws
22.06 mA at fast, 85 C, past the specification's 22 mA, so a larger
class-A sink can't meet both rows.

The three pull-down stages hold +3 dBm at every condition. The 200 um
device gives the highest OP1dB at slow, 0 and 85 C, +4.00 and +3.74 dBm.
The 250 um device gives less there and draws 22.01 mA at the crossing,
past 22 mA, and the 150 um device gives 0.4 dB less at slow, 85 C. The
block therefore keeps 200 um. Its supply current at fast, 85 C is 19.84
mA at code 8 and 21.78 mA at the crossing at code 15, each within the
22 mA of idd_ma, and 20.09 mA at the code held from 27 C in ``signoff
run``, within the budget's 20.5 mA.

The cross-coupled drive raised the gain at code 8 by about 1 dB. In
sizing runs whose stages the study no longer holds, lowering RL alone
cost OP1dB at slow, 0 C, and raising RE alone cost NF at slow, 85 C, so
RE and RL share the change.

Findings R28 to R33
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - finding
     - what the block does
     - covered by
   * - R28
     - Each output has a pull-down driven from the opposite output, and
       a side draws 4.33 mA at rest at tt, 27 C.
     - op1db_dbm of the lsig bench at every corner, 0 and 85 C, at least
       +3.74 dBm on the schematic in ``signoff run``, and the study's
       table.
   * - R29
     - The lsig bench fails a run where a capacitor of its deck, or a
       cmim of the block on an output, carries a mean current over the
       measured periods above 1 percent of its peak.
     - ``lsig-capacitor-just-past``, ``lsig-capacitor-just-inside`` and
       ``lsig-capacitor-worst`` in ``tests/lsig.test``, and
       ``lsig-dc-block-grounded-fails``, in which 1 uF blocks each behind
       50 ohm to ground fail the check at 0.43 mA mean against 7.54 mA
       peak, and ``lsig-dc-block-class-a``, in which the class-A block
       reads 1.43 mA mean against 7.17 mA peak, where the finding gave
       1.39 against 7.15 mA. The same blocks ahead of their 50 ohm stop
       ngspice with "Timestep too small" (the listed miss
       ``lsig-dc-block-fails``).
       The study holds the class-A saturated output against the square
       wave of its sink current within 0.5 dB.
   * - R30
     - The gate is driven from the opposite output. RE went from 25.4 to
       29.5 ohm and RL from 190 to 180 ohm to take back the gain that the
       cross-coupled drive adds.
     - gain_window at every corner and temperature, 15.73 to 16.14 dB,
       k_min and cm_mu_min from 0.1 to 30 GHz, and the sp bench's
       ``zout_real_min_ohm``, at least 25.2 ohm. The held-code drift of
       0.284 dB at slow, 85 C passes the budget's 0.25 dB and stays open
       as ``brief:budget:gain_drift``.
   * - R31
     - The pull-down is an sg13_hv_nmos.
     - vce_max_v, at most 1.409 V, in one of the PTAT units.
   * - R32
     - The gate is biased from a diode-connected replica fed by a share
       of the flat reference, and the share comes out of the DC sinks.
     - idd_ma, at most 20.09 mA at fast, 85 C, the study's crossing at
       code 15, and the lsig bench's ``idd_p1db_ma``.
   * - R33
     - The gates' common-mode time constant is at most 1.56 ns, at
       slow, 85 C.
     - ``lsig-node-just-past`` and ``lsig-node-just-inside``, the study's
       time constants, ``output-study-common-against-hand``, and the lsig
       bench's time in ``make signoff``.

Mismatch
--------

The table comes from ``make mc N=200`` on this commit's schematic, with
the output pull-down, 200 samples at tt, 27 C with seeds 1 to 200, each
trimmed at 27 C with its own draw.

.. list-table:: 200 mismatch samples at tt, 27 C
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - greatest
   * - gain_db
     - 15.9997 dB
     - 0.0286 dB
     - 15.9320 dB, sample 105
     - 16.0541 dB, sample 44
   * - vout_offset_mv
     - 1.19 mV
     - 17.82 mV
     - -54.60 mV, sample 178
     - 51.62 mV, sample 92

Every sample lies inside the gain window. The codes run from 2 to 15.
Sample 105 ends on code 15 below 16.0 dB, so the top of the trim
range is the first limit that mismatch reaches, well before the window.
The kit draws the area factor of each npn13G2 instance with a sigma of 10
percent whatever its Nx (finding R19), so these figures rest on that
draw for the pair's 4 devices of 6 stripes a side.

Crossings
---------

The table comes from ``make crossings`` on the schematic with the output
pull-down, which ran for 573 s. Each bench searches its code at 27 C on
the crossing's header and holds it at the crossing's temperature.

.. list-table:: The sp and lsig benches at the crossings
   :header-rows: 1

   * - figure
     - slow, 0 C
     - fast, 85 C
     - res bcs, hbt wcs, 0 C
     - res bcs, hbt wcs, 85 C
     - res wcs, hbt bcs, 0 C
     - res wcs, hbt bcs, 85 C
   * - gain_db
     - 16.137
     - 15.764
     - 15.967
     - 15.597
     - 16.169
     - 15.808
   * - s11_max_db
     - -21.64
     - -23.12
     - -21.78
     - -21.49
     - -23.13
     - -22.91
   * - k_min
     - 246.2
     - 280.6
     - 213.1
     - 191.8
     - 347.4
     - 320.5
   * - cm_mu_min
     - 1.80
     - 1.64
     - 1.73
     - 1.85
     - 1.59
     - 1.72
   * - nf_db
     - 6.67
     - 7.57
     - 6.89
     - 7.84
     - 6.43
     - 7.40
   * - idd_ma
     - 14.67
     - 20.09
     - 19.05
     - 21.63
     - 13.84
     - 15.42
   * - vce_max_v
     - 1.339
     - 1.235
     - 1.327
     - 1.394
     - 1.385
     - 1.117
   * - trim_code, margin
     - 8, 7
     - 9, 6
     - 15, 0
     - 15, 0
     - 3, 3
     - 3, 3
   * - zout_real_min_ohm
     - 25.3
     - 26.5
     - 25.3
     - 25.2
     - 26.7
     - 26.6
   * - op1db_dbm
     - 4.00
     - 5.77
     - 6.17
     - 5.94
     - 3.22
     - 3.51
   * - idd_p1db_ma
     - 16.15
     - 21.50
     - 21.29
     - 23.16
     - 15.06
     - 16.38
   * - oip3_dbm
     - 15.26
     - 17.50
     - 17.99
     - 17.97
     - 14.09
     - 14.86

Every binding row holds at each crossing that the run takes, and OP1dB is
at least +3.22 dBm, at res wcs with hbt bcs, 0 C. At res bcs with hbt wcs
the search ends on code 15 at 15.85 dB at 27 C, as finding R2 foresaw, so
no trim is left on that side. The held gain there stays in the window by
0.10 dB at 85 C, where idd_ma reads 21.63 mA at rest and the pull-downs
draw 23.16 mA at the compression point. ``brief:crossing:trim_rail``
records it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The plan's RL of 156 ohm gives 17.3 dB by formula, but the
       simulated sizing with followers and pull-down gates gave 14.86 dB at
       tt, 27 C, code 8. The pull-down gate puts a pole on the collector.
     - high
     - RL is set from a simulated Sdd21 at 2.4 GHz, and the collector
       node's loads are part of the budget. The pull-down is added only
       where P1dB needs it.
     - The sp bench at tt, 85 C with the code forced to 15 gives 16.49
       dB on the schematic with RL of 190 ohm and no pull-down (``signoff
       sim signoff/driver_2g4.toml sp --corner tt --schematic --samples 0
       --at temp=85 --at code=15``). The untrimmed-gain table stands in
       section Trim calibration and common-mode kick, and its rows at the
       crossings are pending as ``brief:table:untrimmed_gain``.
   * - R2
     - The code moves only re, so the trim spans plus 0.6 and minus 1.0
       dB, not plus or minus 1.2 dB. A resistor-referenced tail loses 1.2
       dB from 0 to 85 C, which the trim can't cover within 22 mA.
     - high
     - The tail is PTAT over rppd, so re tracks RE. CE multiplicity keeps
       rex under 10 percent of the emitter impedance, which the pair now
       does with 24 stripes per side (section Cascode pair sizing). The trim
       span is set from the untrimmed-gain table.
     - The tables of section Trim calibration and common-mode kick from
       ``make study-trim``, a step of 0.10 dB and a drift at the held code
       of 0.28 dB at most with the output pull-down (open as
       ``brief:budget:gain_drift``), and the stretch row trim_margin, 6 or
       7 at every corner in ``signoff run``. ``make crossings`` (section
       Crossings) finds code 15 at 15.85 dB at res bcs with hbt wcs, which
       stays open as ``brief:crossing:trim_rail``.
   * - R3
     - Flipping the sign of the Cmu term in h_re moves MSG_e by 4 to 11
       dB, but the proof only lists misses and the low-frequency claim is
       blind to h_re, so no gating test fails.
     - high
     - A gating test holds equations 1 to 4 against a nodal solution of
       Fig. 1(a) within 0.01 dB and 0.1 degree, with a sign case on
       Re(h_re) at 5 GHz.
     - The pytest ``test_ce_h_parameters_match_nodal_solution`` and
       ``test_ce_h_re_sign_at_5_ghz``, and the fault ``hre_cmu_sign``,
       which signoff's faults check plants (section Equations of the
       tool).
   * - R4
     - A calibration that stops on code 15 returns the nearest code, 0.05
       dB inside the window, and prints nothing about the rail.
     - medium
     - The calibration prints the code, its gain and trim_margin_codes,
       and says when the code is a rail code or lies outside the window.
       It still ends on the nearest code, and the bench's gain_db then
       fails gain_window, as the fault ``shorted_degeneration`` shows.
     - The tcltests ``calibrate-rail-low``, ``calibrate-rail-high`` and
       ``calibrate-outside-window``, the last on a stand-in curve that
       saturates near 15.3 dB, and the fault ``shorted_degeneration`` in
       ``signoff run``.
   * - R5
     - An Idd printed as -16.4 mA passes a lone maximum of 22 mA.
     - medium
     - The sp bench prints Idd as a positive current drawn from VCC, held
       against a hand sum of the branch currents.
     - ``tests/test_driver_idd.py`` holds idd_ma of the sp bench against
       the sum of the block's branch currents into VSS, both at code 8:
       16.655 against 16.655 mA at tt, 27 C and 19.842 against 19.842 mA
       at fast, 85 C. The tcltest ``sp-dc-supply-sign`` refuses a supply current of
       zero or below, and ``op-supply-sign`` does the same for the pair.
   * - R6
     - The .op gives cbc = 0.369 fF, while -Im(Y12)/w is 1.808 fF, so a
       hybrid-pi with cbc alone misses CE MSG by about 7 dB.
     - high
     - C_mu = cbc + cbcx + cbep + cbco, scaled by Nx.
     - The tcltest ``extract-cmu-y12``. At tt, 27 C and 1 mA the sum
       is 1.811 fF and -Im(Y12)/w is 1.808 fF (section Extraction and
       proof).
   * - R7
     - VBIC's go is -2.46 uS at 1 mA, so 1/ro is negative and equation 21
       fails.
     - high
     - g_o = -go and gm = gm + go, checked against a terminal finite
       difference. A negative g_o is refused.
     - The tcltests ``extract-go-sign``, ``extract-eq21`` and
       ``extract-output-conductance``
       (section Extraction and proof).
   * - R8
     - Equation 16 is MSG/(2k), not G_MA. At k = 1 a curve built from it
       steps by 3.0 dB, which bisection can take for a crossing.
     - medium
     - G_MA is the exact expression where k >= 1 and the absolute value of
       delta is below 1. Equation 16 is printed beside it.
     - The pytest ``test_k_1p1_network_against_skrf`` (1.50 dB at k =
       1.1), the tcltests ``invariants-k-1-step`` and
       ``compare-eq16-curve-step``. The proof holds MSG and MAG at every
       point, but k stays below 1 at all its points from 1 to 20 GHz, so
       it exercises MSG only.
   * - R9
     - npn13G2 scales with Nx alone, so a search over le has a flat axis
       and returns lengths that the layout can't draw.
     - medium
     - Emitter length is Nx x 0.90 um, multiplicity is a count of repeated
       devices, and no deck sets le or we.
     - The pair's netlist gives each device its Nx with no le, we or m
       (tcltests ``netlist-no-multiplier`` and ``netlist-no-length``), and
       LVS of the 22-device pair passes in ``signoff run``. The tcltest
       ``size-cascode-run`` finds no le= or we= in any deck that the
       sizing command writes.
   * - R10
     - signoff judges every printed "name = number" line, so a trial run
       of the trim search at 15.45 dB fails gain_window although the
       chosen code gives 16.05 dB.
     - high
     - Trial runs write to files in $SIGNOFF_DIR, and each figure is
       printed once from the final run.
     - The tcltest ``sp-second-signoff-once`` runs ``signoff sim`` of the
       sp bench and finds one gain_db, and ``sp-report-once`` prints each
       figure once. The trim search writes each trial's printout to
       ``code_N/report.txt`` of its calibration folder, and the tcltest
       ``calibrate-bench-prints-once`` finds each figure once in the
       bench's output after the search.

Cases of the second review
--------------------------

Each case held for the plan. Each stands as a rule for the part that it
concerns, and the last column says how far that part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - case
     - what holds
     - rule for the part
     - status
   * - 1
     - The plan searches the trim again at every temperature, so the gain
       drift of a part trimmed once is never judged. A part has no sensor
       to change its code later.
     - Both benches search the code at 27 C for the corner or mismatch
       sample, then hold that code at 0 and 85 C for every figure. The
       datasheet publishes one trim procedure at 27 C. The PTAT tail must
       then keep the held gain inside the window.
     - The sp, startup, cm_kick and lsig benches search the code at 27 C
       and hold it (section Trim calibration and common-mode kick). The
       datasheet is pending as ``brief:view:datasheet``.
   * - 2
     - A delta-Vbe reference has a zero-current state, and every planned
       bench starts from an operating point, so a missing start-up circuit
       passes every row.
     - A gating transient ramps VCC from 0 V with all nodes discharged, at
       every corner and temperature, and the supply current must settle to
       its .op value. A planted fault removes the start-up circuit.
     - The ``startup`` bench ramps VCC over 100 ns and 100 us and holds
       the own row startup_idd_error_pct at 5 percent, which the schematic
       meets at every corner and temperature. The fault ``no_startup``
       removes RST, MSS and MSU, and the bench does not catch it. In
       ngspice the PTAT loop leaves its zero-current state by itself as
       VCC rises. With the output pull-down in place, at tt, 0 C every
       deck of ``signoff run``'s faults check reaches the working point,
       and at the other eight runs ngspice stops a ramp with "Timestep
       too small" at QCTAT, the slow ramp at seven and the fast ramp at
       slow, 85 C. The miss stands in ``signoff/pending`` as
       ``driver_2g4:faults:no_startup``. The start-up circuit stays, since
       the zero-current state that the model leaves by a leakage current
       is no proof that silicon leaves it.
   * - 3
     - N units at N times the current scale every Y-parameter by N, so
       MSG, k and G_MA can't choose the multiplicity. A 1 mA stage can't
       swing 0 dBm into 100 ohm.
     - Sizing takes source and load impedance and the output power as
       inputs, sizes on transducer gain between them with a current and
       swing limit, and keeps MSG and G_MA for comparing configurations.
     - ``drive-compass size`` sizes on G_T between the given resistances
       at an output power, with a follower output for the block (section
       Sizing).
   * - 4
     - The comparison computes only CE and CB, so the tool can't answer
       "cascode", the configuration of its own proving block.
     - The comparison builds the cascode two-port from the CE and CB
       matrices, and a selection rule weighs supply headroom and the VCE
       limit. One test case for each of the three answers.
     - ``drive-compass compare`` builds the cascode and answers CE, CB or
       cascode by the highest gain among the configurations whose bias
       fits the supply and the swing. The tcltests ``compare-answer-ce``,
       ``compare-answer-cb`` and ``compare-answer-cascode`` hold one case
       for each answer (section Sizing, finding R25).
   * - 5
     - Both CB bases share one bias node, which is a virtual ground only
       for differential signals, so a common-mode oscillation passes
       differential k and mu. The study below shows a negative resistance
       into that node over most of the band.
     - The sp bench also gates on common-mode stability from the same
       4-port data, and a transient with supply and ground inductance
       must damp a common-mode kick at every corner and temperature. The
       VCB decoupling path carries enough series resistance that its loop
       with the node's capacitance has a positive total resistance at
       resonance.
     - The sp bench prints cm_k_min and cm_mu_min, and the own row
       cm_mu_min holds on the schematic at every corner and temperature,
       least 1.64 at fast, 0 C (section Figures of the schematic). The CB
       bases reach their decoupling through 500 ohm of rppd. The
       ``cm_kick`` bench holds the own row cm_decay_ratio at every corner
       and temperature, with a weakness that stays open as
       ``brief:bench:cm_kick_figure`` (section Trim calibration and
       common-mode kick).

Common-mode study of the CB base node
-------------------------------------

For case 5, ``make study-vcb`` drives a test current into VCB, where both
CB bases meet, so it sees the pair in common mode. It runs on the
schematic netlist at tt, 27 C, with the tails ideal and the bias of the
``make pair-op`` operating point. A 1 H inductor holds VCB at 2.35 V and keeps
the bias source out of the measurement.

.. list-table:: Impedance into VCB, from ``make study-vcb``
   :header-rows: 1

   * - quantity
     - value
   * - band of negative real part
     - 0.232 to 76.5 GHz
   * - least real part
     - -1005 ohm at 1.41 GHz
   * - impedance at 1.4 GHz, AC analysis
     - -1005 - 7566j ohm
   * - impedance at 1.4 GHz, transient over 28 periods
     - -1008 - 7559j ohm

The reactance is capacitive, about 15 fF at 1.4 GHz. Any inductance
between VCB and its decoupling capacitor therefore forms a series loop
with this node, and the loop oscillates in common mode unless its series
resistance exceeds the negative resistance at its resonance. The tcltest
``study-ac-against-transient`` holds the AC point against the transient
within 1 percent. The study leaves out the real tails, whose capacitance
changes the CE collector impedance, and the supply and ground inductance.

Equations of the tool
---------------------

The tool evaluates equations 1 to 8 of "On the Operation Configuration of
SiGe HBTs Based on Power Gain Analysis", section II, as printed, and takes
every answer from those H-parameters and the exact invariants. The closed
forms of the same section are printed beside the answers as guides. The
checks below ran in ``make test`` on three element sets in ``tests/cases``
of the size of one npn13G2 of Nx = 1 near 1 mA (rb 100 ohm with rex 28.5
ohm, rb 150 with rex 10, and rb 20 with rex 60). The sets are round
values, not extractions of the kit's model.

.. list-table:: The models against independent solutions
   :header-rows: 1

   * - check
     - result
     - test
   * - CE equations 1 to 4 against a numpy nodal solution of Fig. 1(a),
       with ro across the external collector and emitter
     - agree within 1e-11 dB and 1e-9 degree from 0.1 to 100 GHz on all
       three sets, so the equations are exact for that circuit
     - ``test_ce_h_parameters_match_nodal_solution`` (the gate of R3)
       and ``test_ce_other_element_sets``
   * - Re(h_re) at 5 GHz, unit set
     - +0.134 from the equations and from the nodal solution. With the
       sign of the 1/(jw C_mu) term of equation 2 flipped it is -0.300,
       and the gate fails
     - ``test_ce_h_re_sign_at_5_ghz``, fault ``hre_cmu_sign``
   * - CB equations 5 to 8 against the T circuit of Fig. 1(b), with ro
       from the inner collector to the inner emitter as equation 6 places it
     - h12 and h22 are exact. h11 and h21 differ by at most 4e-4 dB and
       0.004 degree, because equations 5 and 7 leave ro out. That is far
       inside 0.01 dB and 0.1 degree, so no miss is listed
     - ``test_cb_h_parameters_match_t_circuit``
   * - k, MSG, G_MA, U and mu against scikit-rf, on a network at k = 1.1
       and on the CE model at 60 and 100 GHz
     - equal to the sixth decimal. At k = 1.1, G_MA is 1.50 dB above
       equation 16
     - ``test_invariants_skrf.py``
   * - U from equation 3 of "Modeling Advanced Avalanche Effects for
       Bipolar Transistor Circuit Design" taken literally in H
     - 474 where Y and Z give 586 on the same network. Equation 3 holds as
       written for Y and Z only, so the package takes U in H as
       abs(h21 + h12)^2 / (4 (Re h11 Re h22 + Im h12 Im h21))
     - ``invariants-u-equation-3-in-h``, ``invariants-stable-network``

The closed forms were held against the exact model with a tolerance of 20
percent unless the table says otherwise. Those that miss it stay in
``tests/misses`` and the runner prints them on every run. The figures are
those that ``tclsh tests/all.tcl`` prints for ``hbt_model.test``.

.. list-table:: Closed forms against the exact model, unit set unless named
   :header-rows: 1

   * - equation
     - closed form
     - exact model
     - result
   * - 11, MSG_e at 5 GHz
     - 325.3
     - 324.7
     - within 0.2 percent
   * - 14, MSG_b at 5 GHz
     - 176.5
     - 176.4
     - within 0.1 percent
   * - 15, MSG_b/MSG_e at 5 GHz
     - 0.2389 and 4.287
     - 0.2389 and 4.290
     - within 0.1 percent in both orders, and it names the higher
       configuration rightly (rb 150 and rb 20 sets)
   * - 21, G_e,l at 10 kHz
     - 1.562e6
     - 1.561e6
     - within 0.1 percent
   * - 26, G_b,l at 10 kHz
     - 12916
     - 22894
     - listed miss. Equation 26 is equation 16 at low frequency, where the
       CB stage sits at k of about 1.008, so it gives about half of G_MA
       (finding R8)
   * - 27, G_e,l/G_b,l at 10 kHz
     - 181.9 and 76.4
     - 100.8 and 44.5 from G_MA
     - the claim holds in both orders: CE is higher at low frequency
       whatever rb is. The value agrees within 0.3 percent with the
       ratio of equation 16 gains, and carries the factor of equation 26
   * - 30, k_CB = 1
     - 199 GHz
     - 124 GHz
     - listed miss, an approximation of the paper
   * - 31, k_CE = 1
     - 34.9 GHz
     - 49.0 GHz
     - listed miss, an approximation of the paper
   * - 37, G_e,h at f_A
     - 12.5
     - 9.29
     - listed miss. It rests on the high-frequency forms 32 to 35 and on
       equation 16
   * - 38, f_A against the crossing
     - 70.6 GHz
     - 59.4 GHz, and 58.2 GHz with rb 150
     - within 18.9 percent, and a listed miss at 21.3 percent with rb 150
   * - 39, f_B against the crossing, rex + re above rb
     - 79.3 MHz
     - 40.3 MHz
     - listed miss. Equation 39 equates equation 11 with equation 26 and
       carries its factor of about 2

Two of the paper's claims hold on the exact model in both orders of rb
against rex + re. CE has the higher gain at low frequency (equation 27),
and MSG_b/MSG_e tracks (rex + re)/rb in the intermediate band (equation
15). Where the paper builds a closed form on equation 16 near k = 1, the
form is off by the factor that finding R8 describes, which is why the
tool never uses equation 16 for a gain.

Extraction and proof
--------------------

``drive-compass extract`` maps the kit's VBIC values to the elements of
Fig. 1 as the table of the user guide gives. The figures below are those
of ``make run`` at tt, 27 C, Nx = 1, VCE 1.2 V and 1 mA, where the
self-heating of the kit raises the junction by 13.6 K.

.. list-table:: Checks of the extraction
   :header-rows: 1

   * - check
     - result
     - test
   * - summed C_mu against -Im(Y12)/w of the CE data at 1 GHz (R6)
     - 1.811 fF against 1.808 fF
     - ``extract-cmu-y12``
   * - -go against a VCE step of 10 mV at fixed terminal VBE, with
       self-heating off at the same junction temperature (R7)
     - 2.459 uS against 1.458 uS, the step going down from 1.2 V. The
       step sees -go degenerated by rex,
       which the test's hand formula gives within about 6 percent
     - ``extract-output-conductance``
   * - gm against Ic / (nf VT) at the junction temperature, 0.1 mA
     - about 4 percent low. At 1 mA, high injection (ikf is 2.25 mA for
       Nx = 1) takes gm 23 percent below Ic / VT, so the check sits at 0.1
       mA
     - ``extract-gm``
   * - f_T as f abs(h21) of the CE data against gm / (2 pi (C_pi +
       C_mu)), 0.1 mA
     - about 12 percent apart, a listed miss. The formula leaves out the
       charging of C_mu through rex, rc and the outer base, which the data
       hold. At 1 mA the two are 303.6 and 426 GHz
     - ``extract-ft``
   * - the corners in the right sense
     - rex is larger at wcs and smaller at bcs than at typ
     - ``extract-corners-rex``

The proof of ``make proof`` holds the tool's MSG and MAG against the kit's
own CE and CB ``.sp`` data at 1080 points, typ, bcs and wcs at 0, 27 and
85 C, at 0.3, 1 and 3 mA from 1 to 20 GHz. With the isothermal model, CE
agreed within 0.04 dB everywhere, and CB agreed within 1 dB at 518 of its
540 points and missed at 22 points at 1 GHz and 2 GHz, at 1 and 3 mA, the
largest miss being 3.93 dB at bcs, 0 C, 3 mA and 1 GHz. With the thermal
branch at the simulator's sign, every point lies within 0.1 dB (section
The electrothermal branch).

The CB model was tried four ways at 27 C before the misses were listed.

.. list-table:: Attempts at the CB points of the proof
   :header-rows: 1

   * - model
     - CB error at tt
     - outcome
   * - Fig. 1 as drawn, with the summed C_mu behind rb
     - 2.6 to 4.7 dB below the data from 2 to 20 GHz, at every current
     - the rb C_mu feedback of CB is overstated
   * - cbep and cbco joined from the base terminal to the collector
       terminal
     - 2.3 to 6.0 dB above the data
     - the feedback is now understated, because cbep sits behind rbx
   * - cbco at the base terminal and cbep with the share of rb on its
       inner side, rbi / (rbx + rbi), as c_mu_outer
     - within 0.4 dB from 2 to 20 GHz at 0.3 and 1 mA. Misses of 1.35 and
       3.13 dB at 1 GHz at 1 and 3 mA, and 1.04 dB at 3 mA and 2 GHz
     - kept. The misses at 1 and 2 GHz remain
   * - the same with a self-heating loop, the thermal impedance rth /
       (1 + jw rth cth) of the model card, the power VCE Ic, and the
       change of Ic and Ib with junction temperature at fixed terminal
       voltages
     - 9.25 dB above the data at 3 mA and 1 GHz
     - dropped. The loop moves the model the wrong way

The isothermal data explain the misses. With self-heating switched off
and the device held at the junction temperature of its operating point,
the kit's CB data agree with the kept model within 0.03 dB at every point
and temperature. The gap is the kit's thermal loop, whose pole lies near
14 MHz for Nx = 1 (rth 11.35 kK/W, cth 1 pF) and which still moves the
collector current at 1 GHz.

The fourth attempt failed because ngspice's small-signal response of that
loop has the opposite sign to its own DC and transient solutions. The
tcltest ``extract-thermal-three-ways`` runs one npn13G2 at 3 mA, tt and
27 C three ways and prints an output conductance of +751.0 uS from a DC
step of VCE, +751.0 uS from a 5 mV transient step and -466.5 uS from
``.ac`` at 1 kHz, where the thermal capacitance is still open. It fails
once ngspice's ``.ac`` agrees with its own DC, and the thermal loop must
then be weighed again. The same loop with its thermal derivatives negated
reproduces ngspice's ``.ac`` (finding R26), and with the device's sign it
meets the transient Y-parameters.

Extraction away from 27 C
~~~~~~~~~~~~~~~~~~~~~~~~~

Before this round the extraction refused every temperature more than 1 K
from 27 C. Its isothermal decks gave the device the heating of the
operating point as ``dtemp`` with self-heating off, at the CE deck's VBE,
and such a device carries a little more current than the self-heated one
once the ambient is away from the model's tnom. At 60 C and 1 mA the
isothermal deck carried 1.0036 mA, and the consistency check of 0.1
percent stopped the run. The isothermal CE deck now finds its own VBE for
the CE deck's current, 0.24 mV below the CE deck's at 60 C, and the
isothermal CB deck and the VCE step take that VBE. The consistency check
and its limit are kept.

.. list-table:: Rules of the extraction added in this round
   :header-rows: 1

   * - rule
     - case
     - test
   * - the isothermal decks carry the CE deck's current at any temperature
     - typ, 1 mA at 0, 60 and 85 C, each with the isothermal VBE within
       1 mV of the CE deck's
     - ``extract-temperatures``, and the proof at 0 and 85 C
   * - no deck puts an HBT above the requested VCE
     - at VCE 1.5 V the five decks hold 1.5 V at most, and the VCE step
       runs from 1.49 to 1.5 V. A deck with the old upward step, 1.505
       V, is found by the same reader
     - ``extract-decks-vce-1.5`` and ``extract-decks-reader``
   * - the summed C_mu within 5 percent of -Im(Y12)/w
     - 292.1 fF against 40.09 fF at 11 mA and Nx = 1 stopped
     - ``extract-c-mu-rule``
   * - the intrinsic VBC at most +0.4 V
     - 11 mA at Nx = 1 stops with VBC at +0.850 V. 1 mA at Nx = 1 and 9
       mA at Nx = 10 pass, with VBC at -0.221 and -0.240 V
     - ``extract-quasi-saturation`` and ``extract-junction-limit``
   * - a value that is not finite is refused
     - ``nan`` in a printed value, a table row or a Touchstone file
     - ``values-not-finite``, ``table-not-finite`` and
       ``touchstone-garbled``

The limit of +0.4 V comes from ``make study-saturation``, which extracts
one npn13G2 of Nx = 1 at VCE 1.2 V from 1 to 8 mA at each corner and at
0, 27 and 85 C with the limit lifted. Peak f_T lies at 2.5 to 3 mA in
every case, where VBC crosses zero. At +0.4 V, f_T has fallen by about a
fifth, and the C_mu check, 4.05 percent off at wcs, 85 C and 5 mA with
VBC at +0.424 V, stops the next step at 6 mA. The limit therefore passes
the proof's 3 mA at every corner and temperature, the largest VBC there
being +0.152 V at wcs and 0 C, and refuses a device before its elements
go wrong.

.. list-table:: Findings on the extraction and the proof
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R21
     - On one npn13G2 at 3 mA, tt, 27 C and VCE 1.2 V, the output
       conductance is +751.0 uS from a DC step and from a transient step,
       but -466.5 uS from ``.ac``. ngspice linearizes VBIC's self-heating
       with the wrong sign in ``.ac``, ``.sp`` and ``.noise``, so the
       kit's CB data of a hot device are wrong near 1 GHz.
     - high
     - None in the simulator. The tool's models gain an electrothermal
       branch of the right sign, proved against transient Y-parameters,
       and a simulator mode that negates its thermal derivatives for the
       proof against ``.sp`` data.
     - The tcltests ``extract-thermal-three-ways``,
       ``extract-thermal-hand-check`` (the branch's Re(y22) at 1 kHz,
       +754.9 uS, against the self-heated DC slope, +751.2 uS) and
       ``extract-thermal-simulator-sign`` (-463.9 uS against -466.6 uS
       from ``.ac``), and ``make proof-thermal`` (section The
       electrothermal branch).
   * - R22
     - ``drive-compass extract --temp 60 --ic 1e-3`` stopped with "the
       ce_isothermal deck carries 1.0036086e-03 A against 1.0000000e-03
       A in the CE deck", as did every temperature more than 1 K from 27
       C, and the proof ran at 27 C only.
     - high
     - The isothermal decks find their own VBE for the CE deck's current,
       and the proof runs at 0, 27 and 85 C at each corner.
     - The tcltest ``extract-temperatures``, and ``make proof`` in CI
       with its 1080 points.
   * - R24
     - At 60 C, VBE 0.8704 V and VCE 1.2 V, an isothermal npn13G2 of Nx =
       6 carries 7.070 mA alone and 9.024 mA placed ahead of a self-heated
       npn13G2 in the same deck.
     - medium
     - Every deck holds isothermal or self-heated devices, never both.
       The self-heated output conductance step runs in a deck of its
       own, ``heated_step.sp``, and the transient reference runs one
       device a deck.
     - ``extract::check_deck_kinds``, which every extraction runs on its
       run folder, and the tcltest ``extract-deck-kinds``, which fails a
       mixed deck in either order.
   * - R26
     - With a right-sign branch, the CB point at 3 mA would miss the
       ``.sp`` data at 27 C by 9.3 dB at 1 GHz, and every such miss would
       carry the simulator's sign as its reason, hiding a real fault of
       the tool at the same point.
     - high
     - The proof against ``.sp`` data evaluates the branch with its
       thermal derivatives negated (``prediction.txt``), and the
       isothermal column takes the branch out
       (``prediction_isothermal.txt``).
     - ``make proof`` in CI, whose 1080 points at 0, 27 and 85 C all lie
       within 0.1 dB, with no row left in ``signoff/pending``.

The electrothermal branch
-------------------------

The tool's CE and CB models carry the device's thermal loop (README,
section The electrothermal branch). The table gives the figures of one
run of ``make proof-thermal`` on this tree, CB of one npn13G2 of Nx = 1 at
typ, 3 mA, VCE 1.2 V and 27 C, where the design review measured 41.13 dB
at 1 GHz and 32.06 dB at 2.4 GHz from transients (finding R21).

.. list-table:: CB MSG at 3 mA and 27 C, make proof-thermal
   :header-rows: 1

   * - frequency
     - transient
     - tool, device sign
     - tool, no branch
   * - 0.1 GHz
     - 24.66 dB
     - 24.65 dB
     - 41.36 dB
   * - 0.5 GHz
     - 32.65 dB
     - 32.65 dB
     - 37.64 dB
   * - 1 GHz
     - 41.13 dB
     - 41.14 dB
     - 34.88 dB
   * - 1.5 GHz
     - 35.94 dB
     - 35.94 dB
     - 33.17 dB
   * - 2.4 GHz
     - 32.06 dB
     - 32.06 dB
     - 31.15 dB
   * - 5 GHz
     - 28.17 dB
     - 28.17 dB
     - 27.98 dB

Over all 48 points of the run, CE and CB at 1 and 3 mA at 27 C and at 3
mA at 0 and 85 C, the largest error is +0.28 dB, CB at 0 C, 3 mA and 1
GHz, so ``signoff/pending`` lists no row of this proof. At 0 and 85 C the
errors of CB from 0.1 to 1.5 GHz lie from 0.10 to 0.28 dB, against at most
0.012 dB at 27 C. Where that larger error at 0 and 85 C comes from has
not been looked into.

Sizing
------

``drive-compass size --gain 16 --freq 2.4e9 --config cascode`` between 50
ohm with 0 dBm out returns two devices of Nx = 10 at 7.906 mA with 10.37
ohm of emitter degeneration at tt, 27 C, with k = -0.829 and mu = 0.974.
The same command for CE returns the same devices with 10.17 ohm and k =
0.021, and CB can't reach 16 dB between 50 ohm. For 19 dB the cascode
takes three devices of Nx = 9 at the same 7.906 mA with 6.239 ohm, where
the sizing that raised the current first returned 12.35 mA.

For the block, the command sizes the cascode with its emitter-follower
output (finding R14), as the README shows: ``drive-compass size --gain 16
--freq 2.4e9 --config cascode --differential --source 100 --load 100
--power 0 --output follower --collector-load 190``. It returns a follower
of 4.472 mA, within 1 percent of the block's 4.44 mA at tt, 27 C, and a
gain stage of 2.177 mA a side, the swing's own current with the class-A
margin, in one device of Nx = 8 with 23.26 ohm of degeneration. With
``--termination 50``, the block's input termination, the gain stage takes
two devices of Nx = 8 with 5.377 ohm at the same current. The block's
tail carries 3.2 mA a side at code 8, so the tool's answer lies 32 percent
under it.

The block keeps its own tail, because the tail is also its trim element.
The DAC changes re alone, so the tail current sets the span and step of
the trim. At 3.2 mA the codes 0 to 15 span 14.98 to 16.62 dB at tt, 27 C,
about 0.11 dB a code (section Figures of the schematic), and the pair's
sizes come from the calculation of section Cascode pair sizing at that
current. The tool's size has not been run over corners, temperature or
mismatch, so this record makes no claim on how it would hold the gain
window.

.. list-table:: Findings on the comparison and the sizing
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R23
     - ``drive-compass size --gain 16 --freq 2.4e9 --config cascode``
       returned a stage with k = -0.85, mu = 0.97 and S11 of -0.09 dB in
       ngspice and printed none of them. It raised the current before the
       stripe count, so 19 dB came back at 12.35 mA. Once it printed k,
       Fig. 1 with ``c_mu_outer`` alone gave this stage k = -0.99, because
       it has no collector-substrate branch, no g_mu and no base-emitter
       overlap, and a cascode's output is nearly an open circuit.
     - medium
     - The printout gives k, mu, S11 and S22 with an optional input
       termination. The count of stripes doubles from the density's count
       while G_T falls short, a ternary search finds the peak where a
       doubling lowers G_T, and the current rises only where no
       arrangement reaches the target. The extraction adds ``g_mu``,
       ``c_pi_outer``, ``c_cs``, ``r_sub``, ``c_sub`` and ``c_cs_stacked``.
     - ``tests/test_size_ngspice.py``, which holds the 16 and 19 dB
       cascodes and the 16 dB cascode with ``--termination 50`` against
       ngspice with the thermal branch at the simulator's sign. The
       terminated case misses its k and S11 bars and is listed in
       ``tests/python_misses`` with the figures. The tcltests ``size-stripes-first``,
       ``size-current-rises``, ``size-peak-search`` and
       ``size-reaching-past-peak`` hold the sizing steps.
   * - R25
     - The CE and CB crossing lies at 0.17 GHz in the isothermal model,
       about 0.65 GHz with a right-sign thermal term and 1.39 GHz in
       ngspice's self-heated data, so a case for the CE answer placed by
       f_A would return CB.
     - high
     - The CE answer case runs at 0.1 GHz and the CB case at 2.4 GHz, both
       with the headroom of one device (1.8 V). The comparison prints the
       crossing without the branch, with the device's sign and with the
       simulator's, and its answer uses the device's sign.
     - The tcltests ``compare-answer-ce``, ``compare-answer-cb`` and
       ``compare-thermal-crossings``, and the transient proof's points at
       0.1 and 0.5 GHz (``make proof-thermal``). On the extraction at tt,
       27 C and 1 mA the crossing lies at 0.1402 GHz without the branch,
       0.3558 GHz with it and 0.5738 GHz with the simulator's sign.
   * - R27
     - The comparison held DC VCE plus the swing to 1.5 V and the sizing
       held DC VCE only, so the two commands disagreed on the driver's
       own bias.
     - medium
     - One rule, DC VCE at or below 1.5 V in the bias-point constructor,
       for every command. The answer prints each HBT's DC VCE, swing and
       peak VCE beside it and judges the swing against the 0.4 V
       saturation limit of ``size``.
     - The tcltest ``compare-answer-cascode``, which reads the peak VCE
       of all four HBTs of the answer at 3.3 V and 2.4 GHz.
