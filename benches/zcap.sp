lynqor capacitance at Z

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include blocks.inc
.include photodiode.inc
ipd vpd anode dc {ipd}
xcore vdd 0 y yr in z g g nb nq pq nc pc tn hd lynqor_core

* test current into Z
iz 0 z dc 0 ac 1

.control
save z
ac lin 1 100e6 100e6
let yz = 1/v(z)
let cz_ff = imag(yz)/(2*pi*real(frequency))*1e15
print cz_ff
.endc
.end
