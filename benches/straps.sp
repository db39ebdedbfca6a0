lynqor supply straps: the largest difference between two blocks' supply taps

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd}

* Every block draws its current through the straps of spice/lynqor.spice (layout/lynqor.tcl's
* resistances) at the full operating point: the spread of the blocks' VDD pins and of their VSS
* pins, at 0 and at 100 uA, in mV (review R30: each mV between the bias and the core moves I_F by
* about 1.4 uA)
.control
save xdut.vdd_b xdut.vdd_v xdut.vdd_c xdut.vdd_z xdut.vdd_o
+ xdut.vss_b xdut.vss_v xdut.vss_c xdut.vss_t xdut.vss_z xdut.vss_o
foreach current 0 100u
  alterparam ipd=$current
  reset
  op
  let vd = vector(5)
  let vd[0] = v(xdut.vdd_b)
  let vd[1] = v(xdut.vdd_v)
  let vd[2] = v(xdut.vdd_c)
  let vd[3] = v(xdut.vdd_z)
  let vd[4] = v(xdut.vdd_o)
  let vs = vector(6)
  let vs[0] = v(xdut.vss_b)
  let vs[1] = v(xdut.vss_v)
  let vs[2] = v(xdut.vss_c)
  let vs[3] = v(xdut.vss_t)
  let vs[4] = v(xdut.vss_z)
  let vs[5] = v(xdut.vss_o)
  let vdd_drop_mv = (maximum(vd) - minimum(vd))*1000
  let vss_drop_mv = (maximum(vs) - minimum(vs))*1000
  let strap_drop_mv = max(vdd_drop_mv, vss_drop_mv)
  print vdd_drop_mv vss_drop_mv strap_drop_mv
end
.endc
.end
