lynqor input noise by device (run with --schematic, for the record)

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd} ac 1

.control
noise v(out) ipd dec 20 1e6 3e8 1
setplot noise2
let in_rms_na = inoise_total*1e9
print in_rms_na
print all > noise_parts.txt
.endc
.end
