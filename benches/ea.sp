lynqor error amplifier transconductance at 0, 50 and 100 uA (named devices: run with --schematic)

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd}

* Gm is the transconductance from X into TN: the N pair's X side plus the folded P pair's
.control
foreach current 0 50u 100u
  alterparam ipd=$current
  reset
  op
  let gm_ms = (@m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm])*1000
  let i_mc_ua = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let gm_mc_ms = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8_lvt[gm]*1000
  print gm_ms i_mc_ua gm_mc_ms
  destroy all
end
.endc
.end
