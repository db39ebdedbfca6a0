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
* Each junction is the kit's noresistor model (libs.tech/ngspice/parasitics, which every
* configuration includes), its capacitance tied below to the corner's own parameters of the
* combined model set: the combined set's junction carries a series resistance of 900e-12 ohm over
* the area in um2, so small that ngspice resolves the junction's current only in steps of about
* 16 uA, and operating points took up to 20 uA through a reverse-biased junction
* (doc/failures.md).
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/3.8945e-4}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {sw_nw_pw_cj/9.155e-5}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {sw_func_nw_pw_cj}

.subckt lynqor_mcwell X DNW
d1 X DNW sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=96.35 pj=39.38
.ends lynqor_mcwell

.subckt lynqor_zbwell ZB DNW
d1 ZB DNW sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=70.45 pj=33.68
.ends lynqor_zbwell

.subckt lynqor_yrwell YR DNW
d1 YR DNW sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=322.58 pj=84.12
.ends lynqor_yrwell

.subckt lynqor_obwell OUT SUB
d1 SUB OUT sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=209.85 pj=62.38
.ends lynqor_obwell
