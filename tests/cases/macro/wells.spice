.subckt lynqor_abwell P N
d1 P N sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=12.5 pj=14.2
.ends lynqor_abwell
