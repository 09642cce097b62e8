cascode_pair study: common-mode impedance into the shared CB base node
* A test current at VCB sees both CB bases in parallel, which is the
* common mode. The 1 H inductor holds the DC bias and isolates the probe.
* The tails are ideal, so the CE collectors present only capacitance.
.lib cornerHBT.lib hbt_typ
.include cascode_pair.spice

* supply and loads
Vcc vcc 0 3.3
Rloadp vcc OUTP 190
Rloadn vcc OUTN 190

* bias sources
Vcb vcb_dc 0 2.35
Lbias vcb_dc VCB 1
Vinp INP 0 1.35
Vinn INN 0 1.35
Itailp EP 0 3.2m
Itailn EN 0 3.2m

* probe current: 1 A for the AC sweep, 1 uA at 1.4 GHz for the transient
Iprobe 0 VCB dc 0 ac 1 sin(0 1u 1.4e9)

* cell under study
X1 INP INN EP EN VCB OUTP OUTN 0 cascode_pair

.control
set num_threads=1

* sweep the impedance and find the band of negative resistance
ac dec 40 1e8 1e11
let resistance = real(v(vcb))
meas ac r_min_ohm min resistance
meas ac f_r_min_hz when resistance=r_min_ohm
meas ac f_negative_from_hz when resistance=0 fall=1
meas ac f_negative_to_hz when resistance=0 rise=1

* take one point of the AC solution
ac lin 1 1.4e9 1.4e9
let ac_r_ohm = real(v(vcb))
let ac_x_ohm = imag(v(vcb))
print ac_r_ohm ac_x_ohm

* take the same point from a transient, over 28 whole periods
tran 2p 40n 20n 2p
linearize v(vcb)
let wave = v(vcb) - mean(v(vcb))
let tran_r_ohm = 2 * mean(wave * sin(2 * pi * 1.4e9 * time)) / 1e-6
let tran_x_ohm = 2 * mean(wave * cos(2 * pi * 1.4e9 * time)) / 1e-6
print tran_r_ohm tran_x_ohm
.endc
.end
