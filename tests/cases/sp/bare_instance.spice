* An instance line without a subcircuit name, written by hand for sp.test
.subckt top_cell VCC VSS IN OUT
XQ1
.ends
