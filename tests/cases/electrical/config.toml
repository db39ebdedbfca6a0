include = "tests/cases/electrical/limits.toml"

[[spec]]
name = "headroom"
figure = "headroom.zb_low_v"
min = 0.12
unit = "V"
about = "ZB at no photocurrent"
samples = 3
corners = ["ss"]
reason = "test"
