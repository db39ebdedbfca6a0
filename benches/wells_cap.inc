* The well junctions for the long transients (eye, overload, mz_floor): each junction of
* spice/lynqor_wells.spice is replaced by a capacitor of its largest value at its node's bias,
* since the kit's junction model slows the time step (the eye at ss_cold ran more than 7 minutes
* with it, about 3 with the capacitors; doc/failures.md):
* - MC's well at X: 47.8 fF (ss_hot, X at 0.805 V, 1.71 V on the deep n-well)
* - the Z buffer's well at ZB: 34.2 fF (ss_hot, ZB at 0.45 V at 100 uA, 1.71 V on the deep n-well)
* - the return's well at YR: 142.8 fF (ss_hot, YR at 0.81 V, 1.71 V on the deep n-well)
* - the O buffer's n-well at OUT to the substrate: 45.4 fF (ss_hot, OUT at 1.03 V, its lowest, at 0 uA)
* Values from benches/well_caps.sp (c_*_ff) at ss_hot, where each is largest:
*   signoff sim signoff/lynqor.toml well_caps --corner ss_hot

.subckt lynqor_mcwell X DNW
c1 X DNW 47.8f
.ends lynqor_mcwell

.subckt lynqor_zbwell ZB DNW
c1 ZB DNW 34.2f
.ends lynqor_zbwell

.subckt lynqor_yrwell YR DNW
c1 YR DNW 142.8f
.ends lynqor_yrwell

.subckt lynqor_obwell OUT SUB
c1 OUT SUB 45.4f
.ends lynqor_obwell
