lynqor eye with a PRBS7 photocurrent

.include ../spice/lynqor.spice
.include fixture.inc
.include photodiode.inc
.include prbs7.inc

* 10 ps steps: at 5 ps the run took 25 minutes at ss_cold and over 30 at ss_hot; at tt the opening
* read 87.95 % at 5 ps and 87.16 % at 10 ps, the settled swing 199 and 205 mV (doc/failures.md)
.control
save out
tran 10p 1.25u
wrdata eye.txt v(out)
.endc
.end
