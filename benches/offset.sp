lynqor offset from Y to X

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd}

.control
op
let vos_mv = (v(in) - v(xdut.y))*1000
print vos_mv
.endc
.end
