lynqor MZ's least current on the PRBS7's falling edges (named devices: run with --schematic)

.include ../spice/lynqor.spice
.include wells_cap.inc
.include fixture.inc
.include photodiode.inc
.include prbs7.inc

* a 1-to-0 edge turns MC's current up and MZ's down; MZ's standing current, I_F - I_X, must keep
* it conducting through the overshoot
.control
save @m.xdut.xcore.xmz.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10p 500n
let imz = abs(@m.xdut.xcore.xmz.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran imz_min min imz from=200n to=500n
let mz_min_ua = imz_min*1e6
print mz_min_ua
.endc
.end
