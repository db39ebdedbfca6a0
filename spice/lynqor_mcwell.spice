* MC's isolated p-well against its deep n-well, which is tied to VDD: the kit's junction at the
* well's drawn area and perimeter (layout/lynqor_core.tcl prints them), since Magic's extraction
* of the core carries no well junction

.subckt lynqor_mcwell X DNW
xd X DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=96.35 perim=39.38
.ends lynqor_mcwell
