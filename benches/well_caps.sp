lynqor well junctions: each one's capacitance at its node's bias and at zero bias

* Each junction of spice/lynqor_wells.spice alone on a source, its capacitance read from the AC
* current at 1 MHz. The node biases are the front end's at ss_hot (1.71 V on VDD and the deep
* n-wells), each where its junction is largest: X 0.805 V, ZB 0.45 V at 100 uA, YR 0.81 V and
* OUT 1.03 V at 0 uA (an operating point of the whole front end at ss_hot, 0 and 100 uA). The
* capacitor stand-ins of the long transients (benches/wells_cap.inc, at the node's bias) and of the
* start-up ramp (benches/wells_cap0.inc, at zero bias, the largest value) are read from this bench.
.include ../spice/lynqor_wells.spice

.param biased=1
vdnw dnw 0 {vdd}
vx x dnw dc {biased*(0.805-vdd)} ac 1
vzb zb dnw dc {biased*(0.45-vdd)} ac 1
vyr yr dnw dc {biased*(0.81-vdd)} ac 1
vout out 0 dc {biased*1.03} ac 1
xmcwell x dnw lynqor_mcwell
xzbwell zb dnw lynqor_zbwell
xyrwell yr dnw lynqor_yrwell
xobwell out 0 lynqor_obwell

.control
ac lin 1 1e6 1e6
let c_mc_ff = abs(imag(vx#branch))/(2*pi*1e6)*1e15
let c_zb_ff = abs(imag(vzb#branch))/(2*pi*1e6)*1e15
let c_yr_ff = abs(imag(vyr#branch))/(2*pi*1e6)*1e15
let c_ob_ff = abs(imag(vout#branch))/(2*pi*1e6)*1e15
print c_mc_ff c_zb_ff c_yr_ff c_ob_ff
destroy all
alterparam biased=0
reset
ac lin 1 1e6 1e6
let c0_mc_ff = abs(imag(vx#branch))/(2*pi*1e6)*1e15
let c0_zb_ff = abs(imag(vzb#branch))/(2*pi*1e6)*1e15
let c0_yr_ff = abs(imag(vyr#branch))/(2*pi*1e6)*1e15
let c0_ob_ff = abs(imag(vout#branch))/(2*pi*1e6)*1e15
print c0_mc_ff c0_zb_ff c0_yr_ff c0_ob_ff
.endc
.end
