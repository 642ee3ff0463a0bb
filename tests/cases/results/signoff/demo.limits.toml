kind = "analog"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "leak"
figure = "dc.leak_ua"
max = 5
unit = "uA"
about = "leakage"
