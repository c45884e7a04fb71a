# Limits of the datasheet tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = -25

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 90

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10
unit = "dB"
about = "gain at 1 MHz"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 10
unit = "dB"
about = "gain at 1 MHz"
samples = 3

[[spec]]
name = "speed"
figure = "ac.speed_ns"
max = 5
unit = "ns"
stretch = true
about = "settling time"
