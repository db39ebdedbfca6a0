lynqor start-up from a supply ramp

.include ../spice/lynqor.spice
.include photodiode.inc

* supply ramp of 1 us from 0 V; the lines settle in about 7 us, so the 10 uA step comes at 8 us
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 0.2
vpd vpd 0 pwl(0 0 1u {vdd})
ipd vpd anode pwl(0 0 8u 0 8.1u 10u)

vtrim4 drive4 0 pwl(0 0 1u {vdd})
rtrim4 drive4 trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut vdd 0 in out trim4 trim3 trim2 trim1 trim0 lynqor
cout out 0 100f

.control
save xdut.z @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 9.5u uic
meas tran zbefore avg v(xdut.z) from=7.6u to=7.9u
meas tran zafter avg v(xdut.z) from=9.2u to=9.5u
meas tran istart avg @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] from=7.6u to=7.9u
meas tran iref avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id] from=7.6u to=7.9u
let gain_dbohm = 20*log10(abs(zafter - zbefore)/10u)
let release_pct = 100*abs(istart)/abs(iref)
print gain_dbohm release_pct
.endc
.end
