* The isolated p-wells' junctions for long transients: the kit's pw2dn, whose series resistance
* of picoohms stalls ngspice's time step, is replaced by a capacitor of its largest value at its
* node's bias (doc/failures.md):
* - MC's well at X: 47.8 fF (ss_hot, X at 0.805 V, 1.71 V on the deep n-well)
* - the Z buffer's well at ZB: 30.2 fF (ss_hot, ZB at 0.426 V at 100 uA, 1.71 V on the deep n-well)

.subckt lynqor_mcwell X DNW
c1 X DNW 47.8f
.ends lynqor_mcwell

.subckt lynqor_zbwell ZB DNW
c1 ZB DNW 30.2f
.ends lynqor_zbwell
