lynqor transimpedance and bandwidth

.include ../spice/lynqor.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd} ac 1

.control
save xdut.z out
ac dec 40 1e6 1e10
let tz = abs(v(xdut.z))
let tout = abs(v(out))
meas ac tz10 find tz at=10e6
meas ac tout10 find tout at=10e6
let edge = tout10/sqrt(2)
meas ac bw when tout=$&edge fall=1
let gain_dbohm = 20*log10(tz10)
let bw_mhz = bw/1e6
print gain_dbohm bw_mhz
.endc
.end
