# Three corners and the kinds of row that doc/electrical.py meets, for tests/test_electrical.py
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = 0
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "tz.gain_dbohm"
min = 66.0
max = 69.5
unit = "dBohm"
about = "transimpedance at every corner"

[[spec]]
name = "bandwidth"
figure = "tz.bw_mhz"
min = 250
unit = "MHz"
about = "bandwidth at 0, 50 and 100 uA"

[[spec]]
name = "bandwidth_stretch"
figure = "tz.bw_mhz"
min = 300
unit = "MHz"
about = "stretch: bandwidth at ss and ff"
stretch = true
corners = ["ss", "ff"]
reason = "test"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3.0
unit = "mV"
about = "offset sigma"
samples = 50
statistic = "sigma"
corners = ["tt"]
reason = "test"

[[spec]]
name = "startup"
figure = "startup.gain_dbohm"
min = 66.0
unit = "dBohm"
about = "starts from 0 V"
