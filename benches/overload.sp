lynqor overload: a 50-bit PRBS7 burst of 200 uA to 1 mA inside the 0 to 100 uA stream

.include ../spice/lynqor.spice
.include wells_cap.inc
.include fixture.inc
.include photodiode.inc
.include burst.inc
.param iburst_ua=1000

* the photocurrent starts at the stream's 50 uA average, so the operating point is where the
* stream keeps YR and the lines; 32 stream bits, the burst from 64 to 164 ns, then the stream.
* each burst runs to 168 ns for its eye; the 1 mA burst runs on to 324 ns for the recovery.
* 10 ps steps as in the eye bench; benches/overload.py reads overload_UA.txt
* bounded by count: about 17,500 points for a short run and 35,400 for the long one at tt
.control
save out in
foreach ua 200 300 500 1000
  alterparam iburst_ua=$ua
  reset
  delete all
  stop after 100000
  if $ua = 1000
    let tstop = 324n
    tran 10p 324n
  else
    let tstop = 168n
    tran 10p 168n
  end
  let tend = time[length(time)-1]
  if tend < tstop - 1p
    echo "overload: the $ua uA run stopped at $&tend s"
  else
    wrdata overload_{$ua}.txt v(out)
    let x_low_v = vecmin(v(in))
    let x_high_v = vecmax(v(in))
    let points = length(time)
    echo "overload: $ua uA, $&points points, x from $&x_low_v to $&x_high_v V"
  end
  destroy all
end
.endc
.end
