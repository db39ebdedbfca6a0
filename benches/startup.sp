lynqor start-up from a supply ramp

.include ../spice/lynqor.spice
.include photodiode.inc

* supply ramp of 1 us from 0 V. The quiet line PQ settles last (its 300 kOhm filter drives the
* gate of I_F, several pF): X reaches Y about 6 us after the ramp and Z settles by about 14 us,
* so the 10 uA step comes at 18 us and Z is read 1.6 us later, when YR has settled too
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 0.2
vpd vpd 0 pwl(0 0 1u {vdd})
ipd vpd anode pwl(0 0 18u 0 18.1u 10u)

vtrim4 drive4 0 pwl(0 0 1u {vdd})
rtrim4 drive4 trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut vdd 0 in out trim4 trim3 trim2 trim1 trim0 lynqor
cout out 0 100f

* trapezoidal integration rings numerically on the unbiased follower loop while the supply
* ramps (time step down to 1e-17 s, hours of CPU); Gear integration does not
.options method=gear

.control
save xdut.z @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 20u uic
meas tran zbefore avg v(xdut.z) from=17.6u to=17.9u
meas tran zafter avg v(xdut.z) from=19.6u to=19.9u
meas tran istart avg @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] from=17.6u to=17.9u
meas tran iref avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id] from=17.6u to=17.9u
let gain_dbohm = 20*log10(abs(zafter - zbefore)/10u)
let release_pct = 100*abs(istart)/abs(iref)
print gain_dbohm release_pct
.endc
.end
