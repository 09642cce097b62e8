# A row judged at a supply, which a crossing does not set, a hand-written case for crossings.test
[[spec]]
name = "gain_low_supply"
figure = "sp.gain_db"
min = 15.0
at = {temp = [0, 85], vdd = 3.0}
