lynqor follower loop, broken at MC's gate; gain_xg is the loop gain at 100 kHz, X to G

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include blocks.inc
.include photodiode.inc
.param vprobe=1 iprobe=0
ipd vpd anode dc {ipd}
xcore vdd 0 y yr in z g gc nb nq pq nc pc tn hd lynqor_core

* probe at the break: a series voltage and a shunt current, one at a time
vprobe gc g dc 0 ac {vprobe}
iprobe 0 gc dc 0 ac {iprobe}

.control
save gc vprobe#branch
foreach current 0 50u 100u
  alterparam ipd=$current
  alterparam vprobe=1
  alterparam iprobe=0
  reset
  ac dec 20 1e5 1e10
  alterparam vprobe=0
  alterparam iprobe=1
  reset
  ac dec 20 1e5 1e10
  let vb1 = ac1.v(gc)
  let is1 = -ac1.vprobe#branch
  let v2 = ac2.v(gc)
  let is2 = -ac2.vprobe#branch
  let ys = vb1/v2
  let yl = is1/vb1
  let gain = (-is2/v2 - ys)/(ys + yl)
  let gmag = abs(gain)
  let gphase = 180/pi*cph(gain)
  meas ac crossover when gmag=1 fall=1
  meas ac phase find gphase when gmag=1 fall=1
  let pm_deg = 180 + phase
  meas ac gain_low find gmag at=1e5
  let gain_xg = gain_low
  print pm_deg gain_xg
  destroy all
end
.endc
.end
