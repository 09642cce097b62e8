two page table deck, a test input whose print of 81 rows runs over two pages
V1 in 0 0
R1 in mid 1k
R2 mid 0 3k
.control
dc V1 0 2 0.025
print v(in) v(mid)
.endc
.end
