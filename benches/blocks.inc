* the blocks of lynqor but the core, wired as in spice/lynqor.spice, so that a bench reaches Z and MC's gate

.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

vsup vsup 0 {vdd}
rsup vsup vdd 0.2
vpd vpd 0 {vdd}

vtrim4 drive4 0 {trim4*vdd}
vtrim3 drive3 0 {trim3*vdd}
vtrim2 drive2 0 {trim2*vdd}
vtrim1 drive1 0 {trim1*vdd}
vtrim0 drive0 0 {trim0*vdd}
rtrim4 drive4 trim4 10k
rtrim3 drive3 trim3 10k
rtrim2 drive2 trim2 10k
rtrim1 drive1 trim1 10k
rtrim0 drive0 trim0 10k

xbias vdd 0 nb pb nq pq nc pc lynqor_bias
xvref vdd 0 y yr nb lynqor_vref
xtrim 0 trim4 trim3 trim2 trim1 trim0 nb tn hd lynqor_trim
xzbuf vdd 0 z zb nb lynqor_zbuf
xobuf vdd 0 zb out pb lynqor_obuf
xmcwell in vdd lynqor_mcwell
xzbwell zb vdd lynqor_zbwell
xyrwell yr vdd lynqor_yrwell
xobwell out 0 lynqor_obwell
cout out 0 100f

cwin in 0 {cw_in}
cwz z 0 {cw_z}
cwzb zb 0 {cw_zb}
cwout out 0 {cw_out}
cwtn tn 0 {cw_tn}
cwnb nb 0 {cw_line}
cwpb pb vdd {cw_line}
cwnq nq 0 {cw_line}
cwpq pq vdd {cw_line}
