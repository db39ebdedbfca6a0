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

* The start-up device's current, read by its node voltages, since an extraction renumbers the
* devices: MSU feeds n2 into nbi beside M4, and MREF sinks both, so I_MSU = I_MREF - I_M4. Copies
* of MREF and M4, four fingers each at the drawn block's extracted geometry (a copy at the
* schematic's geometry read 22 nA off at ss_cold), sit on buffered copies of nbi, n2 and the bias
* block's own VDD and VSS pins (behind the straps of spice/lynqor.spice: on the macro's pins, 0.2 mV
* of strap drop read as 0.17 % of start-up current), and their currents are read through their
* sources; they load no node of the front end.
enbi cnbi 0 xdut.xbias.nbi 0 1
en2 cn2 0 xdut.xbias.n2 0 1
evdd cvdd 0 xdut.vdd_b 0 1
evss cvss 0 xdut.vss_b 0 1
vmref cnbi dref 0
xref dref dref cvss cvss sky130_fd_pr__nfet_01v8_lvt L=4 W=4 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=4
vm4 cvdd s4 0
xm4 cnbi cn2 s4 s4 sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=4

.options method=gear

.control
save xdut.z vmref#branch vm4#branch
* bounded by count, about 2500 points when healthy (doc/failures.md)
stop after 10000
tran 50n 122u 0 50n uic
let tend = time[length(time)-1]
meas tran zearly avg v(xdut.z) from=109.4u to=109.9u
meas tran zbefore avg v(xdut.z) from=119.4u to=119.9u
meas tran zafter avg v(xdut.z) from=121.6u to=121.9u
let imsu = vmref#branch - vm4#branch
meas tran istart avg imsu from=119.4u to=119.9u
meas tran iref avg vmref#branch from=119.4u to=119.9u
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
