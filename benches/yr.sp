lynqor YR: impedance of the active return at 0, 50 and 100 uA, and its noise

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd}

* test current into YR, AC only: the photocurrent reaches YR through R_Z as in use
iyr 0 xdut.yr dc 0 ac 1

* zyr_ohm is the largest |v(YR)| per ampere from 1 kHz to 300 MHz: the return's loop below the
* MIM's reach, the MIM above it, and any peak between them. yr_noise_uv is the noise at YR from
* 1 to 300 MHz at 50 uA, which reaches Z in full; 1 MHz steps end exactly at 300 MHz
.control
save xdut.yr
foreach current 0 50u 100u
  alterparam ipd=$current
  reset
  ac dec 40 1e3 3e8
  let zyr = abs(v(xdut.yr))
  meas ac zpeak max zyr from=1e3 to=3e8
  wrdata zyr_$current zyr
  let zyr_ohm = zpeak
  print zyr_ohm
  destroy all
end
alterparam ipd=50u
reset
noise v(xdut.yr) iyr lin 300 1e6 3e8
setplot noise2
let yr_noise_uv = onoise_total*1e6
print yr_noise_uv
.endc
.end
