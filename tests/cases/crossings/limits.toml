# Stand-in specification, a hand-written case for crossings.test
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain_db"
figure = "sp.gain_db"
min = 15.0   # the floor
unit = "dB"
about = "a \"quoted\" word"
at = {temp = [0, 27, 85]}

[[spec]]
name = "gain_window_mc"
figure = "sp.gain_db"
min = 15.5
max = 16.5
samples = 20

[[spec]]
name = "oip3_dbm"
figure = "lsig.oip3_dbm"
stretch = true
at = {temp = [0, 85]}
