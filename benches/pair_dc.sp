cascode_pair DC bench: largest collector-emitter voltage at the budget's bias
* The bias follows the plan's budget: 3.2 mA in each tail, 190 ohm loads,
* inputs at 1.35 V and the CB bases at 2.35 V. The sources and loads are
* ideal because they belong to the testbench, not to the cell.

* supply and loads
Vcc vcc 0 {vdd}
Rloadp vcc OUTP 190
Rloadn vcc OUTN 190

* bias sources
Vcb VCB 0 2.35
Vinp INP 0 1.35
Vinn INN 0 1.35
Itailp EP 0 3.2m
Itailn EN 0 3.2m

* cell under test
X1 INP INN EP EN VCB OUTP OUTN 0 cascode_pair

.control
set num_threads=1
op

* take the largest VCE of the four HBT groups
let vce_cb_p = v(outp) - v(x1.midp)
let vce_cb_n = v(outn) - v(x1.midn)
let vce_ce_p = v(x1.midp) - v(ep)
let vce_ce_n = v(x1.midn) - v(en)
let vce_max_v = vce_cb_p
if vce_cb_n > vce_max_v
  let vce_max_v = vce_cb_n
end
if vce_ce_p > vce_max_v
  let vce_max_v = vce_ce_p
end
if vce_ce_n > vce_max_v
  let vce_max_v = vce_ce_n
end
print vce_max_v
.endc
.end
