lynqor bias alone: one NB unit's current and the block's supply current at the operating point

.include ../build/netlist/lynqor_bias.spice

* the supply through 0.2 ohm, as benches/blocks.inc feeds the blocks
vsup vsup 0 {vdd}
rsup vsup vdd 0.2
xdut vdd 0 nb pb nq pq nc pc lynqor_bias

* each line's wire load, as the top estimates it (spice/lynqor.spice: cwnb etc.)
cwnb nb 0 20f
cwpb pb vdd 20f
cwnq nq 0 20f
cwpq pq vdd 20f
cwnc nc 0 20f
cwpc pc vdd 20f

* the probe: one NB unit (nfet_01v8_lvt L 0.5 W 3), its drain held at 0.6 V through a source
vprobe dprobe 0 0.6
xprobe dprobe nb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let nb_unit_ua = -i(vprobe)*1e6
let supply_ua = -i(vsup)*1e6
print nb_unit_ua
print supply_ua
.endc
.end
