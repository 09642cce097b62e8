* expected deck for startup.test, zero-current start at trim code 5
driver_2g4 power-on bench, zero-current start
.include /models/header.spice
.include /netlist/driver_2g4.spice

* supply and trim code 5
Vcc VCC 0 3.3
Vtrim0 TRIM0 0 3.3
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 3.3
Vtrim3 TRIM3 0 0

* block under test, inputs and outputs open at DC
X1 VCC 0 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 driver_2g4

.nodeset v(x1.ptat_gate)=3.3 v(x1.ptat_base)=0 v(x1.ctat_gate)=3.3 v(x1.tail_gate)=0 v(x1.follower_gate)=0

.control
set num_threads=1
option numdgt=7
op
let supply_current = -i(vcc)
print supply_current
let ptat_gate = v(x1.ptat_gate)
print ptat_gate
let ptat_base = v(x1.ptat_base)
print ptat_base
let ctat_gate = v(x1.ctat_gate)
print ctat_gate
let tail_gate = v(x1.tail_gate)
print tail_gate
let follower_gate = v(x1.follower_gate)
print follower_gate
.endc
.end
