* empty netlist, a test input with no HBT
.subckt empty A VSS
R1 A VSS 1k
.ends
