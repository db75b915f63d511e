# Made-up limits for the wireload table tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "skew"
figure = "mux.skew_ps"
max = 10.0
unit = "ps"

[[spec]]
name = "skew_stretch"
figure = "mux.skew_ps"
max = 5.0
unit = "ps"
stretch = true

[[spec]]
name = "gain"
figure = "pfd.gain"
min = 0.06
max = 0.21
unit = "mV/ps"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 8.0
unit = "mW"
corners = ["tt"]
reason = "typical only"
