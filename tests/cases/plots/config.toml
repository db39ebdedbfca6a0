# Two corners and one row a bench, for tests/test_plots.py
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85

[[spec]]
name = "bandwidth"
figure = "tz.bw_mhz"
min = 250
unit = "MHz"

[[spec]]
name = "input_impedance"
figure = "zin.zin_ohm"
max = 100
unit = "ohm"

[[spec]]
name = "input_noise"
figure = "noise.in_rms_na"
max = 150
unit = "nA rms"
corners = ["tt"]

[[spec]]
name = "eye_opening"
figure = "eye.opening_pct"
min = 70
unit = "%"

[[spec]]
name = "yr_impedance"
figure = "yr.zyr_ohm"
max = 25.0
unit = "ohm"
