* MC's well junction for long transients: the kit's pw2dn, whose series resistance of picoohms
* stalls ngspice's time step at X, is replaced by a capacitor of its largest value at X's bias,
* 47.8 fF (ss_hot, X at 0.805 V, 1.71 V on the deep n-well)

.subckt lynqor_mcwell X DNW
c1 X DNW 47.8f
.ends lynqor_mcwell
