lynqor eye with a PRBS7 photocurrent

.include ../spice/lynqor.spice
.include wells_cap.inc
.include fixture.inc
.include photodiode.inc
.include prbs7.inc

* 10 ps steps: at 5 ps the run took 25 minutes at ss_cold and over 30 at ss_hot; at tt the opening
* read 87.95 % at 5 ps and 87.16 % at 10 ps, the settled swing 199 and 205 mV (doc/failures.md).
* 420 ns: eye.py skips the first 150 ns, then judges one whole PRBS7 period of 254 ns. YR's active
* return settles within 50 ns: on 1 us runs the opening read from 50 to 700 ns agreed within 0.2 %
* at tt, ss_hot and ff_cold, and the 1 us run took 8.6 minutes at tt (doc/failures.md)
.control
save out
tran 10p 420n
wrdata eye.txt v(out)
.endc
.end
