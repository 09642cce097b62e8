* expected deck for startup.test, slow ramp at trim code 5
driver_2g4 power-on bench, slow ramp
.include /models/header.spice
.include /netlist/driver_2g4.spice

* supply and trim code 5
Vcc VCC 0 pwl(0 0 0.0001 3.3)
Vtrim0 TRIM0 0 pwl(0 0 0.0001 3.3)
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 pwl(0 0 0.0001 3.3)
Vtrim3 TRIM3 0 0

* block under test, inputs and outputs open at DC
X1 VCC 0 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 driver_2g4

.control
set num_threads=1
option numdgt=7 method=gear
stop after 20000
tran 4e-08 0.00012 uic
let steps = length(time)
let end_time = time[steps - 1]
print steps end_time
meas tran supply_average avg i(vcc) from=0.000119 to=0.00012
let supply_current = -supply_average
print supply_current
.endc
.end
