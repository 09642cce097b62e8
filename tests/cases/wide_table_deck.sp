wide table deck, a test input whose print of five vectors is split into two column groups
V1 in 0 0
R1 in a 1k
R2 a b 1k
R3 b c 1k
R4 c d 1k
R5 d 0 1k
.control
dc V1 0 2 0.5
print v(in) v(a) v(b) v(c) v(d)
.endc
.end
