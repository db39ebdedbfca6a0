lynqor start-up from a supply ramp

.include ../spice/lynqor.spice
.include wells_cap0.inc
.include photodiode.inc

* 1 us supply ramp from 0 V; lines settle in about 30 us and Z after them: 10 uA step at 120 us
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 0.2
vpd vpd 0 pwl(0 0 1u {vdd})
ipd vpd anode pwl(0 0 120u 0 120.1u 10u)

vtrim4 drive4 0 pwl(0 0 1u {vdd})
rtrim4 drive4 trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut vdd 0 in out trim4 trim3 trim2 trim1 trim0 lynqor
cout out 0 100f

.options method=gear

.control
save xdut.z @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id]
* bounded by count, about 2500 points when healthy (doc/failures.md)
stop after 10000
tran 50n 122u 0 50n uic
let tend = time[length(time)-1]
meas tran zearly avg v(xdut.z) from=109.4u to=109.9u
meas tran zbefore avg v(xdut.z) from=119.4u to=119.9u
meas tran zafter avg v(xdut.z) from=121.6u to=121.9u
meas tran istart avg @m.xdut.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] from=119.4u to=119.9u
meas tran iref avg @m.xdut.xbias.xmref.msky130_fd_pr__nfet_01v8_lvt[id] from=119.4u to=119.9u
* figures only from a whole run with Z settled before the step
if tend < 121.99u
  echo startup: transient stopped at $&tend s
else
  if abs(zbefore - zearly) > 1m
    echo startup: Z not settled before the step
  else
    let gain_dbohm = 20*log10(abs(zafter - zbefore)/10u)
    let release_pct = 100*abs(istart)/abs(iref)
    print gain_dbohm release_pct
  end
end
.endc
.end
