* The well junctions for the start-up bench: the kit's junctions (series resistance of picoohms)
* stall the supply ramp's time step (doc/failures.md), so each is a capacitor of its zero-bias
* value at the slow corner, its largest, since the ramp sweeps it up from zero. Values from
* benches/well_caps.sp (c0_*_ff), run at ss_hot, the largest of the four corners:
*   signoff sim signoff/lynqor.toml well_caps --corner ss_hot

.subckt lynqor_mcwell X DNW
c1 X DNW 67.5f
.ends lynqor_mcwell

.subckt lynqor_zbwell ZB DNW
c1 ZB DNW 51.7f
.ends lynqor_zbwell

.subckt lynqor_yrwell YR DNW
c1 YR DNW 203.5f
.ends lynqor_yrwell

.subckt lynqor_obwell OUT SUB
c1 OUT SUB 66.5f
.ends lynqor_obwell
