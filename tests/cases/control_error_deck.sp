control error deck, a test input that runs to its end with an error in its control script
V1 a 0 1
R1 a 0 1k
.control
op
let x = v(a) * no_such_function(2)
print v(a)
.endc
.end
