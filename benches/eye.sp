lynqor eye with a PRBS7 photocurrent

.include ../spice/lynqor.spice
.include fixture.inc
.include photodiode.inc
.include prbs7.inc

.control
save out
tran 5p 1.25u
wrdata eye.txt v(out)
.endc
.end
