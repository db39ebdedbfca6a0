lynqor model bench: the block runs that give the real-number model its parameters

* benches/model.py runs this deck after the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
* reads the files it writes, per photocurrent (0, 50u, 100u):
*   tz_I   photodiode AC into the whole front end: v(out), v(xdut.z)      (transistor response)
*   zin_I  test current at X, the photodiode's capacitance and shunt removed: v(in)   (Zin)
*   cv_I   test current at X, Z held by 1 uF: current into it, v(in)      (the conveyed current)
*   zz_I   test current at Z from 1 kHz: v(xdut.z), v(out)                (Z node, buffers)
*   zyr_I  test current at YR from 1 kHz: v(xdut.yr)                      (the active return)
*   nz_I   input noise density from .noise at O                           (noise)
*   op_I   operating point: v(xdut.z), v(out)

.include ../spice/lynqor.spice
.include ../spice/lynqor_wells.spice
.include fixture.inc

* bench photodiode (benches/photodiode.inc), its capacitance and shunt switched out for the X runs
.param ipd=50u ac_pd=1 ac_x=0 ac_z=0 ac_yr=0 cpd_f=200f rpd_ohm=1meg chold=1a
cpd vpd anode {cpd_f}
rpd vpd anode {rpd_ohm}
rseries anode in 20
ipd vpd anode dc {ipd} ac {ac_pd}

* test currents at X, at Z and at YR; Z's hold, open (1 aF) but in the conveyed-current run
ix 0 in dc 0 ac {ac_x}
iz 0 xdut.z dc 0 ac {ac_z}
iyr 0 xdut.yr dc 0 ac {ac_yr}
chold xdut.z zhold {chold}
vhold zhold 0 dc 0

.control
save in out xdut.z xdut.yr vhold#branch
foreach current 0 50u 100u
  alterparam ipd=$current
  alterparam ac_pd=1
  alterparam ac_x=0
  alterparam ac_z=0
  alterparam cpd_f=200f
  alterparam rpd_ohm=1meg
  alterparam chold=1a
  reset
  op
  wrdata op_$current v(xdut.z) v(out)
  ac dec 40 1e3 1e10
  wrdata tz_$current v(out) v(xdut.z)
  alterparam ac_pd=0
  alterparam ac_z=1
  reset
  ac dec 40 1e3 1e10
  wrdata zz_$current v(xdut.z) v(out)
  alterparam ac_z=0
  alterparam ac_yr=1
  reset
  ac dec 40 1e3 1e10
  wrdata zyr_$current v(xdut.yr)
  alterparam ac_yr=0
  alterparam ac_x=1
  alterparam cpd_f=1a
  alterparam rpd_ohm=1e12
  reset
  ac dec 40 1e5 1e10
  wrdata zin_$current v(in)
  alterparam chold=1u
  reset
  ac dec 40 1e6 1e10
  wrdata cv_$current vhold#branch v(in)
  alterparam ac_x=0
  alterparam ac_pd=1
  alterparam cpd_f=200f
  alterparam rpd_ohm=1meg
  alterparam chold=1a
  reset
  noise v(out) ipd dec 20 1e6 1e9
  * noise leaves the integrated plot current and the spectra in the one before it
  wrdata nt_$current inoise_total
  setplot previous
  wrdata nz_$current inoise_spectrum
  destroy all
end
.endc
.end
