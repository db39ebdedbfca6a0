lynqor offset trim: X - Y at codes 00000, 10000 and 11111

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd}

* Each code is set on the TRIM drives (through their 10 kOhm) and the operating point solved again;
* the mismatch sample stays the same across alterparam and reset.
.control
save in xdut.y
alterparam trim4=0
alterparam trim3=0
alterparam trim2=0
alterparam trim1=0
alterparam trim0=0
reset
op
let tmp = (v(in) - v(xdut.y))*1000
set vlow = $&tmp
alterparam trim4=1
reset
op
let tmp = (v(in) - v(xdut.y))*1000
set vzero = $&tmp
alterparam trim3=1
alterparam trim2=1
alterparam trim1=1
alterparam trim0=1
reset
op
let tmp = (v(in) - v(xdut.y))*1000
set vhigh = $&tmp
* each op makes a new plot, so the three offsets are kept as variables
let vlow = $vlow
let vzero = $vzero
let vhigh = $vhigh
* offset at the zero code, how far each end code moves X from it, and the mean step; a higher
* code lowers X, so a step of the other sign is a trim wired the wrong way round
let vos_zero_mv = vzero
let reach_high_mv = vzero - vhigh
let reach_low_mv = vlow - vzero
let step_mv = (vlow - vhigh)/31
print vos_zero_mv reach_high_mv reach_low_mv step_mv
.endc
.end
