broken deck, a test input that includes a file that does not exist
.include no_such_netlist.spice
V1 a 0 1
R1 a 0 1k
.control
op
print v(a)
.endc
.end
