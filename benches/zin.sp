lynqor input impedance at X

.include ../spice/lynqor.spice
.include fixture.inc

* photodiode reduced to its 50 uA, capacitance and shunt removed
ipd vpd in dc 50u
itest 0 in dc 0 ac 1

.control
save in
ac dec 20 1e3 1e8
let zmag = abs(v(in))
meas ac zin_max max zmag from=1e3 to=1e8
let zin_ohm = zin_max
print zin_ohm
.endc
.end
