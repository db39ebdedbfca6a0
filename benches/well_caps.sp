lynqor well junctions: each one's capacitance at zero bias and at its node's bias

* Each junction of spice/lynqor_wells.spice alone on a source, its capacitance read from the AC
* current at 1 MHz. The node biases are the front end's at ss_hot (1.71 V on VDD and the deep
* n-wells), each where its junction is largest: X 0.805 V, ZB 0.40 V at 100 uA, YR 0.81 V and
* OUT 0.99 V at 0 uA (an operating point of the whole front end at ss_hot, 0 and 100 uA). The
* capacitor stand-ins in benches/wells_cap.inc (long transients, at the node's bias) and
* benches/wells_cap0.inc (start-up, at zero bias, the largest value) are read from this bench.
.include ../spice/lynqor_wells.spice
.param biased=0

vdnw dnw 0 {vdd}
vx x dnw dc {-biased*(vdd-0.805)} ac 1
vzb zb dnw dc {-biased*(vdd-0.40)} ac 1
vyr yr dnw dc {-biased*(vdd-0.81)} ac 1
vout out 0 dc {biased*0.99} ac 1
xmcwell x dnw lynqor_mcwell
xzbwell zb dnw lynqor_zbwell
xyrwell yr dnw lynqor_yrwell
xobwell out 0 lynqor_obwell

.control
* zero bias: every junction with both sides at one level (the wells at VDD for the p-well ones)
ac lin 1 1e6 1e6
let c0_mc_ff = abs(imag(vx#branch))/(2*pi*1e6)*1e15
let c0_zb_ff = abs(imag(vzb#branch))/(2*pi*1e6)*1e15
let c0_yr_ff = abs(imag(vyr#branch))/(2*pi*1e6)*1e15
let c0_ob_ff = abs(imag(vout#branch))/(2*pi*1e6)*1e15
print c0_mc_ff c0_zb_ff c0_yr_ff c0_ob_ff
destroy all
alterparam biased=1
reset
ac lin 1 1e6 1e6
let c_mc_ff = abs(imag(vx#branch))/(2*pi*1e6)*1e15
let c_zb_ff = abs(imag(vzb#branch))/(2*pi*1e6)*1e15
let c_yr_ff = abs(imag(vyr#branch))/(2*pi*1e6)*1e15
let c_ob_ff = abs(imag(vout#branch))/(2*pi*1e6)*1e15
print c_mc_ff c_zb_ff c_yr_ff c_ob_ff
.endc
.end
