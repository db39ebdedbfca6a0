lynqor Z buffer alone: bandwidth from Z to ZB with R_Z's source impedance, into the O buffer and 100 fF

.include ../build/netlist/lynqor_bias.spice
.include ../build/netlist/lynqor_obuf.spice
.include ../spice/lynqor_wells.spice

* Z's level as the core holds it at tt (YR plus R_Z's drop), through R_Z's 2.45 kOhm
.param vz=1.0

vsup vsup 0 {vdd}
rsup vsup vdd 0.2
xbias vdd 0 nb pb nq pq nc pc lynqor_bias
vz zs 0 dc {vz} ac 1
rz zs z 2.45k
xdut vdd 0 z zb nb lynqor_zbuf
xzbwell zb vdd lynqor_zbwell
xobuf vdd 0 zb out pb lynqor_obuf
xobwell out 0 lynqor_obwell
cout out 0 100f

* bw_mhz: where |v(zb)| falls 3 dB under its 1 MHz value; Z's own pole (R_Z on the buffer's input)
* is in it, the core's C_Z is not
.control
save zb
ac dec 40 1e6 1e11
let gzb = abs(v(zb))
meas ac g1m find gzb at=1e6
let edge = g1m/sqrt(2)
meas ac bw when gzb=$&edge fall=1
let bw_mhz = bw/1e6
print bw_mhz
.endc
.end
