lynqor transimpedance, flatness and bandwidth at 0, 50 and 100 uA

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd} ac 1

* gain read at 100 kHz in the flat band, bandwidth to O against its own 100 kHz value; flatness is
* the largest departure of the gain to Z from its 100 kHz value between 1 kHz and 10 MHz. Each
* figure at every photocurrent, since the X pole, MZ's operating point and YR's load move with it
.control
save xdut.z out
foreach current 0 50u 100u
  alterparam ipd=$current
  reset
  ac dec 40 1e3 1e10
  let tout = abs(v(out))
  let tz = abs(v(xdut.z))
  meas ac tout100k find tout at=1e5
  meas ac tz100k find tz at=1e5
  let edge = tout100k/sqrt(2)
  meas ac bw when tout=$&edge fall=1
  let departure = abs(db(tz) - db(tz100k))
  meas ac flat max departure from=1e3 to=1e7
  wrdata tz_$current tout tz
  let gain_dbohm = db(tz100k)
  let bw_mhz = bw/1e6
  let flatness_db = flat
  print gain_dbohm bw_mhz flatness_db
  destroy all
end
.endc
.end
