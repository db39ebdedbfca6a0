* The well junctions for the start-up bench: each junction of spice/lynqor_wells.spice is a
* capacitor of its zero-bias value at ss_hot, the largest of the four corners and of the ramp,
* which sweeps it up from zero bias. The junction models themselves ran the healthy ramp at every
* corner, but with the start-up device held on (tests/faults/startup_gate.patch) ngspice stopped
* on MC's junction at the first time point (doc/failures.md). Values from benches/well_caps.sp
* (c0_*_ff):
*   signoff sim signoff/lynqor.toml well_caps --corner ss_hot

.subckt lynqor_mcwell X DNW
c1 X DNW 67.5f
.ends lynqor_mcwell

.subckt lynqor_zbwell ZB DNW
c1 ZB DNW 51.7f
.ends lynqor_zbwell

.subckt lynqor_yrwell YR DNW
c1 YR DNW 203.3f
.ends lynqor_yrwell

.subckt lynqor_obwell OUT SUB
c1 OUT SUB 66.5f
.ends lynqor_obwell
