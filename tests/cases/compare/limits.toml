# Locked-style rows for the comparison tests
[[spec]]
name = "gain"
figure = "modulator.gain"
min = 0.45
max = 0.55

[[spec]]
name = "power"
figure = "modulator.power_mw"
max = 2.8
