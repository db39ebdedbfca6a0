* lynqor: transimpedance front end, top level

* estimated wire loads between blocks; the core's own wiring comes from its extraction
.param cw_in=10f cw_z=4f cw_zb=3f cw_out=5f cw_tn=2f cw_line=20f

.subckt lynqor VDD VSS IN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VDD VSS NB PB NQ PQ NC PC lynqor_bias
xvref VDD VSS Y YR NB lynqor_vref
xcore VDD VSS Y YR IN Z G G NB NQ PQ NC PC TN HD lynqor_core
xtrim VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB TN HD lynqor_trim
xzbuf VDD VSS Z ZB NB lynqor_zbuf
xobuf VDD VSS ZB OUT PB lynqor_obuf
xmcwell IN VDD lynqor_mcwell
xzbwell ZB VDD lynqor_zbwell
xyrwell YR VDD lynqor_yrwell
xobwell OUT VSS lynqor_obwell

* wiring
cwin IN VSS {cw_in}
cwz Z VSS {cw_z}
cwzb ZB VSS {cw_zb}
cwout OUT VSS {cw_out}
cwtn TN VSS {cw_tn}
cwnb NB VSS {cw_line}
cwpb PB VDD {cw_line}
cwnq NQ VSS {cw_line}
cwpq PQ VDD {cw_line}
.ends lynqor
