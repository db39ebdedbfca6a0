lynqor eye with a PRBS7 photocurrent

.include ../spice/lynqor.spice
.include mcwell_cap.inc
.include fixture.inc
.include photodiode.inc
.include prbs7.inc

* 10 ps steps: at 5 ps the run took 25 minutes at ss_cold and over 30 at ss_hot; at tt the opening
* read 87.95 % at 5 ps and 87.16 % at 10 ps, the settled swing 199 and 205 mV (doc/failures.md).
* 1 us: YR settles in the first 600 ns (eye.py skips them), then one whole PRBS7 period of 254 ns
* is judged; at 1.25 us ss_hot took 28 minutes, close to the sign-off's 30-minute time-out
.control
save out
tran 10p 1u
wrdata eye.txt v(out)
.endc
.end
