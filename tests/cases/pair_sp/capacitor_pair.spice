* Stand-in for cascode_pair: 183 fF across each input, written by tests/cases/pair_sp/make_cases.py for pair_sp.test
* Each input drives its own output through 40 mS, so the two sides are equal.
.subckt cascode_pair INP INN EP EN VCB OUTP OUTN VSS
Cinp INP VSS 183f
Cinn INN VSS 183f
Gplus OUTP VSS INP VSS 40m
Gminus OUTN VSS INN VSS 40m
Rep EP VSS 1k
Ren EN VSS 1k
Rvcb VCB VSS 1k
.ends
