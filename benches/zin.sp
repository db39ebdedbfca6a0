lynqor input impedance at X at 0, 50 and 100 uA

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc

* photodiode reduced to its DC current, capacitance and shunt removed
.param ipd=50u
ipd vpd in dc {ipd}
itest 0 in dc 0 ac 1

.control
save in
foreach current 0 50u 100u
  alterparam ipd=$current
  reset
  ac dec 20 1e3 1e8
  let zmag = abs(v(in))
  wrdata zin_$current zmag
  meas ac zin_max max zmag from=1e3 to=1e8
  let zin_ohm = zin_max
  print zin_ohm
  destroy all
end
.endc
.end
