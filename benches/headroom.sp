lynqor headroom: ZB at no photocurrent, room above F, across MZ and above OUT at 100 uA

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd}

* Z spans YR to YR + R_Z i_pd. Its lowest level (0 uA) sets ZB, which the Z buffer's sink needs at
* 0.12 V or more; its highest (100 uA) sets OUT, which must stay 0.12 V under VDD for the O buffer's
* source, and MZ needs 0.15 V from F to Z. F rises with the current in MZ: I_F needs 0.31 V above
* it. Any error in I_F - I_X - I_0 moves Z through R_Z. Each room is taken from its block's own
* supply pin, behind the straps' resistance.
.control
save xdut.zb out xdut.vdd_c xdut.vdd_o xdut.z xdut.xcore.f
alterparam ipd=0
reset
op
let tmp = v(xdut.zb)
set zblow = $&tmp
alterparam ipd=100u
reset
op
let out_room_v = v(xdut.vdd_o) - v(out)
let f_room_v = v(xdut.vdd_c) - v(xdut.xcore.f)
let mz_room_v = v(xdut.xcore.f) - v(xdut.z)
let zb_low_v = $zblow
print zb_low_v out_room_v f_room_v mz_room_v
.endc
.end
