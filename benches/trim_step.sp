lynqor trim alone: mean step of the current into TN and the half-scale's balance

.include ../build/netlist/lynqor_bias.spice

.param trim4=0 trim3=0 trim2=0 trim1=0 trim0=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.2
xbias vdd 0 nb pb nq pq nc pc lynqor_bias

* the TRIM pins driven to 0 or VDD through 10 kOhm, as the top's pins
vtrim4 drive4 0 {trim4*vdd}
vtrim3 drive3 0 {trim3*vdd}
vtrim2 drive2 0 {trim2*vdd}
vtrim1 drive1 0 {trim1*vdd}
vtrim0 drive0 0 {trim0*vdd}
rtrim4 drive4 trim4 10k
rtrim3 drive3 trim3 10k
rtrim2 drive2 trim2 10k
rtrim1 drive1 trim1 10k
rtrim0 drive0 trim0 10k

* TN and HD held at 0.5 V, about where the core's cascodes hold them, each through 10 ohm; the
* current into the trim is the source's branch current
vtn tns 0 0.5
rtn tns tn 10
vhd hds 0 0.5
rhd hds hd 10
xdut 0 trim4 trim3 trim2 trim1 trim0 nb tn hd lynqor_trim

* each code set on the drives and the operating point solved again; each op makes a new plot, so
* the currents are kept as variables
.control
save vtn#branch vhd#branch
reset
op
let tmp = -vtn#branch
set ilow = $&tmp
alterparam trim4=1
alterparam trim3=1
alterparam trim2=1
alterparam trim1=1
alterparam trim0=1
reset
op
let tmp = -vtn#branch
set ihigh = $&tmp
alterparam trim3=0
alterparam trim2=0
alterparam trim1=0
alterparam trim0=0
reset
op
let tmp = -vtn#branch
set izero = $&tmp
let tmp = -vhd#branch
set ihd = $&tmp
let ilow = $ilow
let ihigh = $ihigh
let izero = $izero
let ihd = $ihd
* step_ua: the mean step into TN from 00000 to 11111; zero_lsb: HD's current less TN's at 10000, in
* steps (the half-scale's balance)
let step = (ihigh - ilow)/31
let step_ua = step*1e6
let zero_lsb = (ihd - izero)/step
print step_ua zero_lsb
.endc
.end
