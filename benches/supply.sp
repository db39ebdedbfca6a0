lynqor supply current

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd}

.control
save vsup#branch
tran 1n 2u
meas tran isup avg vsup#branch from=1.5u to=2u
let idd_ma = -isup*1000
print idd_ma
.endc
.end
