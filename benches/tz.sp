lynqor transimpedance and bandwidth at 0, 50 and 100 uA

.include ../spice/lynqor.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd} ac 1

* gain at 50 uA, the photodiode's average; bandwidth to O at each photocurrent, since the X pole
* and MZ's operating point move with it
.control
save xdut.z out
foreach current 0 50u 100u
  alterparam ipd=$current
  reset
  ac dec 40 1e6 1e10
  let tout = abs(v(out))
  meas ac tout10 find tout at=10e6
  let edge = tout10/sqrt(2)
  meas ac bw when tout=$&edge fall=1
  wrdata tz_$current tout abs(v(xdut.z))
  let bw_mhz = bw/1e6
  print bw_mhz
  if $current = 50u
    let tz = abs(v(xdut.z))
    meas ac tz10 find tz at=10e6
    let gain_dbohm = 20*log10(tz10)
    print gain_dbohm
  end
  destroy all
end
.endc
.end
