* Every isolated well's junction, kept out of the drawn cells (Magic's sky130A technology extracts
* none) and out of the schematics, so that every simulated netlist carries each one once at the area
* and perimeter that its block's script prints, and the long transients can swap them for
* capacitors (benches/wells_cap.inc):
* - MC's well at X: the kit's junction at the well's drawn area and perimeter
*   (layout/lynqor_core.tcl prints them), since Magic's extraction of the core carries no well
*   junction
* - the Z buffer's well at ZB (M1 of lynqor_zbuf, body on ZB): layout/lynqor_zbuf.tcl prints it
* - the return's well at YR (M1 and MR of lynqor_vref, body on YR): layout/lynqor_vref.tcl prints it
* - the O buffer's n-well at OUT (M1 of lynqor_obuf, body on OUT) to the substrate:
*   layout/lynqor_obuf.tcl prints it
* Each junction reaches its node through 10 ohm, far below its well's own spreading resistance:
* the kit's series resistance (900e-12 ohm over the area in um2) is below what ngspice resolves,
* its current then known only in steps of tens of uA, and an operating point could settle with
* the return's shunt M2 off (doc/failures.md). 10 ohm against 50 to 190 fF is a pole above 80 GHz.

.subckt lynqor_mcwell X DNW
rw X w 10
xd w DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=96.35 perim=39.38
.ends lynqor_mcwell

.subckt lynqor_zbwell ZB DNW
rw ZB w 10
xd w DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=70.45 perim=33.68
.ends lynqor_zbwell

.subckt lynqor_yrwell YR DNW
rw YR w 10
xd w DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=322.58 perim=84.12
.ends lynqor_yrwell

.subckt lynqor_obwell OUT SUB
rw OUT w 10
xd SUB w sky130_fd_pr__model__parasitic__diode_pd2nw area=209.85 perim=62.38
.ends lynqor_obwell
