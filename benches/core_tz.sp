lynqor core alone: transimpedance from the bench photodiode to Z

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include ../build/netlist/lynqor_bias.spice
.include ../build/netlist/lynqor_vref.spice
.include ../build/netlist/lynqor_trim.spice
.include ../build/netlist/lynqor_zbuf.spice
.include ../build/netlist/lynqor_obuf.spice
.include blocks.inc
.include photodiode.inc
ipd vpd anode dc {ipd} ac 1
xcore vdd 0 y yr in z g g nb nq pq nc pc tn hd lynqor_core

.control
save z
ac dec 20 1e6 1e8
let tz = abs(v(z))
meas ac tz10 find tz at=10e6
let gain_dbohm = 20*log10(tz10)
print gain_dbohm
.endc
.end
