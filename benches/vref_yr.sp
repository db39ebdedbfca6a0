lynqor_vref alone: impedance of YR's active return at 0, 50 and 100 uA into YR

.include ../build/netlist/lynqor_bias.spice
.include ../spice/lynqor_wells.spice

* supply through 0.2 ohm, as benches/fixture.inc; NB from the bias block
vsup vsup 0 {vdd}
rsup vsup vdd 0.2
xbias vdd 0 nb pb nq pq nc pc lynqor_bias
xdut vdd 0 y yr nb lynqor_vref
* YR's well junction (spice/lynqor_wells.spice)
xyrwell yr vdd lynqor_yrwell

* Y loaded as in use: the core's Y gates (MN1, MP1, MDC, MSC), 0.3 pF to ground stands for them
cy y 0 0.3p

* R_Z's current: a source at YR's level plus iz x 2.45 kOhm through R_Z's 2.45 kOhm into YR;
* vyr is YR's level, read from the operating point (two passes: 25 ohm moves it by 1 mV)
.param iz=0 vyr=0.9
vz vz 0 {vyr + iz*2.45k}
rz vz yr 2.45k
* test current into YR, AC only
iyr 0 yr dc 0 ac 1

* zyr_ohm is the largest |v(YR)| per ampere from 1 kHz to 300 MHz, at 0, 50 and 100 uA
.control
save yr
foreach current 0 50u 100u
  alterparam iz=$current
  repeat 2
    reset
    op
    let level = v(yr)
    set yr_level = $&level
    destroy all
    alterparam vyr=$yr_level
  end
  reset
  op
  let yr_v = v(yr)
  let iz_ua = (v(vz) - v(yr))/2.45k*1e6
  print yr_v iz_ua
  ac dec 40 1e3 3e8
  let zyr = abs(v(yr))
  meas ac zpeak max zyr from=1e3 to=3e8
  let zyr_ohm = zpeak
  print zyr_ohm
  destroy all
end
.endc
.end
