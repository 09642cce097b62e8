# An array over two lines, which the reader does not take, a hand-written case for crossings.test
[[spec]]
name = "gain_db"
figure = "sp.gain_db"
min = 15.0
at = {temp = [0, 27,
    85]}
