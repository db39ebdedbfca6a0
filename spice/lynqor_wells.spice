* The isolated p-wells' junctions to their deep n-wells, which are tied to VDD, kept out of the
* cells so that the long transients can swap them for capacitors (benches/wells_cap.inc):
* - MC's well at X: the kit's junction at the well's drawn area and perimeter
*   (layout/lynqor_core.tcl prints them), since Magic's extraction of the core carries no well
*   junction
* - the Z buffer's well at ZB (M1 of lynqor_zbuf, body on ZB): area and perimeter estimated for
*   M1's 30 um of fingers, as the buffer is not drawn yet

.subckt lynqor_mcwell X DNW
xd X DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=96.35 perim=39.38
.ends lynqor_mcwell

.subckt lynqor_zbwell ZB DNW
xd ZB DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
.ends lynqor_zbwell
