lynqor input noise current

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd} ac 1

* 1 MHz steps, so that the sweep ends at 300 MHz: a sweep by decades from 1 MHz ends at 282 MHz
.control
noise v(out) ipd lin 300 1e6 3e8
wrdata noise_in noise1.inoise_spectrum
setplot noise2
let in_rms_na = inoise_total*1e9
print in_rms_na
.endc
.end
