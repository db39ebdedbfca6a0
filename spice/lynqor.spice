* lynqor: transimpedance front end, top level

* estimated wire loads between blocks, for the runs whose blocks are extracted alone; each at
* least the macro's extraction of the net's wires between the blocks (scripts/wireloads.py, make
* wireloads: the macro's capacitance on the net less its blocks' own; the datasheet's table)
.param cw_in=10f cw_z=4f cw_zb=5f cw_out=10f cw_tn=45f cw_hd=45f cw_y=20f cw_g=10f cw_yr=15f
.param cw_line=370f

* the supply straps' and YR's wire resistances, as layout/lynqor.tcl prints them from Magic's
* sheet resistance and the kit's contact resistance (build/layout/straps.txt and yr_wire.txt;
* tests/test_straps.py holds them equal). VDD enters at the west end of the upper row's VDD band,
* VSS at the north edge of its VSS band; each block's supply pin hangs on its tap (via arrays), the
* taps on the bands in the order that the layout places them; the lower row's taps on the far side
* of one join each.
* The extraction is capacitance only, so these stand for the drawn resistance
.param r_vdd_a1=0.0519 r_vdd_a2=0.1242 r_vdd_a3=0.0299 r_vdd_a4=0.0567 r_vdd_a5=0.0852
.param r_vdd_j=0.1522 r_vdd_b1=0.0302 r_vdd_b2=0.1684
.param r_vss_a2=0.0790 r_vss_a3=0.0940 r_vss_a4=0.0735 r_vss_a5=0.1325
.param r_vss_a6=0.0485 r_vss_j=0.1378 r_vss_b2=0.2489
.param r_core_vdd_w=0.2869 r_core_vdd_e=0.2869 r_core_vss_w=0.3244 r_core_vss_n=0.0724
.param r_zbuf_vdd=0.5738 r_zbuf_vdd_s=0.0794 r_zbuf_vss=0.1312 r_zbuf_vss_s=0.1017
.param r_obuf_vdd=0.1634 r_obuf_vdd_s=0.0093 r_obuf_vss=0.1399 r_obuf_vss_s=0.1209 r_obuf_vss_w=0.2040
.param r_trim_vss=0.3859 r_vref_vdd=0.0422 r_vref_vss=0.0026 r_bias_vdd=0.0422 r_bias_vss=0.0070
.param r_yr=1.021

.subckt lynqor VDD VSS IN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VDD_B VSS_B NB PB NQ PQ NC PC lynqor_bias
xvref VDD_V VSS_V Y YRV NB lynqor_vref
xcore VDD_C VSS_C Y YR IN Z G G NB NQ PQ NC PC TN HD lynqor_core
xtrim VSS_T TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB TN HD lynqor_trim
xzbuf VDD_Z VSS_Z Z ZB NB lynqor_zbuf
xobuf VDD_O VSS_O ZB OUT PB lynqor_obuf
xmcwell IN VDD_C lynqor_mcwell
xzbwell ZB VDD_Z lynqor_zbwell
xyrwell YRV VDD_V lynqor_yrwell
xobwell OUT VSS_O lynqor_obwell

* YR's wire: R_Z's head (YR, the core's side) to the return's M1 and M2 (YRV)
ryr YRV YR {r_yr}

* VDD: upper band from the pin west to east, the join, the lower band west (vref) and east (bias)
rvda1 VDD vd1 {r_vdd_a1}
rvda2 vd1 vd2 {r_vdd_a2}
rvda3 vd2 vd3 {r_vdd_a3}
rvda4 vd3 vd4 {r_vdd_a4}
rvda5 vd4 vd5 {r_vdd_a5}
rvdj vd5 vd6 {r_vdd_j}
rvdb1 vd6 vd7 {r_vdd_b1}
rvdb2 vd6 vd8 {r_vdd_b2}
rtcdw vd1 VDD_C {r_core_vdd_w}
rtcde vd2 VDD_C {r_core_vdd_e}
rtzd vd3 VDD_Z {r_zbuf_vdd+r_zbuf_vdd_s}
rtod vd4 VDD_O {r_obuf_vdd+r_obuf_vdd_s}
rtvd vd7 VDD_V {r_vref_vdd}
rtbd vd8 VDD_B {r_bias_vdd}
* VSS: the pin on the north edge at the output buffer's tap; the band west to the Z buffer and the
* core, east to the trim and the join; the vref's taps (eight lines either side of the join) at the join's foot
rvsa2 vs1 vs2 {r_vss_a2}
rvsa3 vs2 vs3 {r_vss_a3}
rvsa4 vs3 VSS {r_vss_a4}
rvsa5 VSS vs5 {r_vss_a5}
rvsa6 vs5 vs6 {r_vss_a6}
rvsj vs6 vs7 {r_vss_j}
rvsb2 vs7 vs8 {r_vss_b2}
rtcsw vs1 VSS_C {r_core_vss_w}
rtcsn vs2 VSS_C {r_core_vss_n}
rtzs vs3 vsz {r_zbuf_vss_s}
rtzs2 vsz VSS_Z {r_zbuf_vss}
rtow vsz VSS_O {r_obuf_vss_w}
rtos VSS VSS_O {r_obuf_vss+r_obuf_vss_s}
rtts vs5 VSS_T {r_trim_vss}
rtvs vs7 VSS_V {r_vref_vss}
rtbs vs8 VSS_B {r_bias_vss}

* wiring: the signal path, the core's and trim's joins, the six bias lines (the PMOS gates' to VDD)
cwin IN VSS {cw_in}
cwz Z VSS {cw_z}
cwzb ZB VSS {cw_zb}
cwout OUT VSS {cw_out}
cwg G VSS {cw_g}
cwy Y VSS {cw_y}
cwyr YRV VSS {cw_yr}
cwtn TN VSS {cw_tn}
cwhd HD VSS {cw_hd}
cwnb NB VSS {cw_line}
cwpb PB VDD {cw_line}
cwnq NQ VSS {cw_line}
cwpq PQ VDD {cw_line}
cwnc NC VSS {cw_line}
cwpc PC VDD {cw_line}
.ends lynqor
