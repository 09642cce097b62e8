* An instance line without a subcircuit name, a hand-written case for sp.test
.subckt top_cell VCC VSS IN OUT
XQ1
.ends
