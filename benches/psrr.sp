lynqor supply rejection: 1 mV on VDD at 1, 10 and 300 MHz, referred to the input

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc
.include photodiode.inc
ipd vpd anode dc {ipd} ac 0

* 1 mV on vsup alone: vpd (the photodiode's own supply) and the trim drives stay quiet; the
* photodiode sits at its 50 uA average. psrr_out_uv is |v(out)| for 1 mV; psrr_in_na is that
* output over the front end's own |v(out)/i_pd| at the same frequency, in nA per mV; tz_out_dbohm
* is that |v(out)/i_pd|
.control
save out
foreach f 1e6 1e7 3e8
  alter @vsup[acmag]=1m
  alter @ipd[acmag]=0
  ac lin 1 $f $f
  let supply_out = abs(v(out))
  set supply_value = $&supply_out
  alter @vsup[acmag]=0
  alter @ipd[acmag]=1
  ac lin 1 $f $f
  let tz_out = abs(v(out))
  let out_uv = $supply_value*1e6
  let in_na = $supply_value/tz_out*1e9
  let tz_out_dbohm = db(tz_out)
  if $f = 1e6
    let psrr_out_uv_1mhz = out_uv
    let psrr_in_na_1mhz = in_na
    let tz_out_dbohm_1mhz = tz_out_dbohm
    print psrr_out_uv_1mhz psrr_in_na_1mhz tz_out_dbohm_1mhz
  end
  if $f = 1e7
    let psrr_out_uv_10mhz = out_uv
    let psrr_in_na_10mhz = in_na
    let tz_out_dbohm_10mhz = tz_out_dbohm
    print psrr_out_uv_10mhz psrr_in_na_10mhz tz_out_dbohm_10mhz
  end
  if $f = 3e8
    let psrr_out_uv_300mhz = out_uv
    let psrr_in_na_300mhz = in_na
    let tz_out_dbohm_300mhz = tz_out_dbohm
    print psrr_out_uv_300mhz psrr_in_na_300mhz tz_out_dbohm_300mhz
  end
end
.endc
.end
