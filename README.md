# Lynqor

Lynqor is the transimpedance front end of a 500 Mb/s optical receiver on SKY130: 68 dBOhm from
the photodiode to Z, at least 250 MHz to its output O, from 1.71 to 1.89 V and 0 to 85 C with
1.8 V devices only. Its core is a mirror-less current-feedback amplifier: the photodiode current
enters the low-impedance X node and reaches the high-impedance Z node through series devices of
the follower's own branch (MC, then MZ), never through a current mirror. The error amplifier that
holds X at Y is a cascoded N pair with a small folded P pair, summed at G; its PMOS sources take
their gate from a local diode that the Y half of the N pair feeds, so that a bias-line error moves
both sides of G together. Every block is drawn in Magic and signed off alone; the macro
(layout/lynqor.tcl) places the six as one block with its supply straps, YR's wire and a LEF, and
the headline bandwidth is signed off on the whole macro's extraction (signoff/lynqor_macro.toml).
A real-number model (model/lynqor.sv) carries the front end into system simulations; the
datasheet is doc/datasheet.md.

## Block diagram

```
 VPD (= VDD on the benches)                                lynqor_vref: Y divider + MIM; YR an active
   |  photodiode: i_pd 0..100 uA, 200 fF, 1 MOhm, 20 ohm      return (M1, MSF, M2) on 91 pF + 10 ohm, <= 25 ohm
   v                                                          Y (no signal)        YR (R_Z's return)
  IN = X --+-----------------------------------+   I_F (PQ)     |                     |
           |            lynqor_core (drawn)    |      |         |           R_Z 2.5 kOhm
   Y ----> [N pair]--TN--[MNC]--G--RC,CC       |      v         |                     |
           [P pair]--TN   ^ PMOS set on PL <-- MN1   F --[MZ]--> Z --------------------+
           ^                  G --> [MC in own p-well]          |
           +------- X ------- I_X sink (NQ) ---+        I_0 sink (NQ) +--> lynqor_zbuf --ZB--> lynqor_obuf --> OUT
   TRIM4..0 --> lynqor_trim --TN (NMOS units from NB)         (nfet lvt SF, own p-well)  (pfet SF, own well, 100 fF)
   lynqor_bias (beta multiplier + start-up) --NB, PB (low VDsat), NQ, PQ (degenerated replicas), NC, PC--> core, vref, buffers
```

| cell | source | what it is | area (its layout's bounding box) |
|---|---|---|---|
| lynqor | spice/lynqor.spice (hand-written SPICE), layout/lynqor.tcl | the top: six blocks, the four well junctions, the straps' and YR's wire resistances and estimated wire loads between the blocks; the macro's layout places the six blocks | 257,776 um2 (782.8 x 329.3 um) |
| lynqor_bias | xschem/lynqor_bias.sch, layout/lynqor_bias.tcl | constant-gm beta multiplier, start-up, lines NB PB NQ PQ NC PC filtered at 25 kHz or lower on 36 MIM units | 88,618 um2 (289.6 x 306.1 um) |
| lynqor_vref | xschem/lynqor_vref.sch, layout/lynqor_vref.tcl | Y divider (no signal current) and YR, R_Z's active return: a regulated common gate M1 senses YR, the follower MSF and the shunt M2 sink R_Z's current, on 91 pF of MIM (50 units) with 10 ohm in series; its level from a 1/27 copy of the first divider | 92,775 um2 (433.8 x 213.9 um) |
| lynqor_core | xschem/lynqor_core.sch, layout/lynqor_core.tcl | error amplifier, MC, MZ, I_X, I_F, I_0, R_Z, compensation, the half-scale's cascode MHC | 7,606.8 um2 (84.7 x 89.8 um) |
| lynqor_trim | xschem/lynqor_trim.sch, layout/lynqor_trim.tcl | 5-bit offset-binary trim into TN, code 10000 is zero; units and half-scale (on HD) from MNT's finger, one common-centroid array on one ground tap | 4,240.3 um2 (49.8 x 85.1 um) |
| lynqor_zbuf | xschem/lynqor_zbuf.sch, layout/lynqor_zbuf.tcl | nfet_01v8_lvt source follower in its own p-well on deep n-well | 418.95 um2 (20.1 x 20.9 um) |
| lynqor_obuf | xschem/lynqor_obuf.sch, layout/lynqor_obuf.tcl | pfet_01v8 source follower in its own n-well, drives 100 fF | 1,687.9 um2 (42.5 x 39.7 um) |

Each drawn block is signed off alone by its own configuration, signoff/lynqor_CELL.toml (kind
analog: DRC in KLayout and Magic, LVS in Netgen, one row on the block with its extracted
capacitance at the four corners); every one ends in SIGNOFF PASS (below). Areas are the
`CELL.area_um2` figures of those runs; the pictures are doc/CELL_layout.png (`make layout-png`).

Magic extracts no well junction, so every isolated well's junction stays out of the drawn cells
and the schematics: MC's p-well at X, the Z buffer's at ZB, the return's (M1 and MR) at YR, each
to its deep n-well on VDD, and the O buffer's n-well at OUT to the substrate stand in
spice/lynqor_wells.spice at the area and perimeter that each block's script prints
(build/layout/*_well.txt; tests/test_wells.py holds them equal), once in the top and in
benches/blocks.inc. They are the kit's noresistor junction models, tied to the corner's own
junction parameters: the combined set's junction, whose series resistance is about 1e-11 ohm, let
a reverse-biased junction carry up to 20 uA in an operating point (doc/failures.md). The long
transients (eye, overload, mz_floor) include benches/wells_cap.inc in its place, a capacitor of
each junction's largest value at its node's bias (47.8, 34.2, 142.8 and 45.4 fF at ss_hot, bench
well_caps), since the junction model slows their time step.

Each leaf cell is kept as a device table, xschem/CELL.dev (one device a line, its nets, sizes and
the reason for its size), which scripts/schgen.py types out as the xschem schematic
xschem/CELL.sch; both are committed, the table is the one edited. benches/prbs7.inc is generated
by scripts/prbs7_pwl.py, benches/burst.inc by scripts/burst_pwl.py and xschem/lynqor_trim.dev by
scripts/trimgen.py, and each says so in its first line.

| port of lynqor | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | input | the photodiode's anode (X) |
| OUT | output | O, into 100 fF |
| TRIM4..TRIM0 | input | static trim code, 0 or VDD; 10000 is zero, a higher code lowers X |

## Results

The headline row is signed off on the whole macro: `signoff run signoff/lynqor_macro.toml` (the
run that `make test` makes; this one of 2026-12-25, SIGNOFF PASS) simulates benches/tz.sp on
Magic's flat netlist of the drawn macro (every block and the top's wires, capacitance only) with
the four well junctions at their drawn sizes added (benches/macro_tz.py). The worst of 0, 50 and
100 uA at each corner (0 uA everywhere):

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst |
|---|---|---|---|---|---|---|
| macro_bandwidth (headline: whole extracted macro) | >= 250 MHz | 478.7 | **342.5** | 398.8 | 625.9 | 342.5 MHz, ss_hot, 0 uA |
| gain to Z at 100 kHz (printed beside it) | 66 to 69.5 dBOhm | 67.76 to 67.96 | 68.79 to 69.26 | 68.67 to 68.87 | 66.41 to 66.58 | met |

Every other figure below comes from the front end's sign-off run, `signoff run
signoff/lynqor.toml` (the run that `make test` makes; this one of 2026-12-25, SIGNOFF PASS), with
every block simulated from its drawn layout (Magic extraction, capacitance only), the four well
junctions at their drawn sizes, and the top (spice/lynqor.spice) carrying the straps' and YR's
wire resistances from the macro's script and estimated wire loads between the blocks, each at
least the macro's extraction of its net (`make wireloads`). Rows judged at 0, 50 and 100 uA give
the worst of the three at each corner. The gain is read at 100 kHz and the bandwidth against it,
as the locked limits define them.

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst |
|---|---|---|---|---|---|---|
| bandwidth (blocks extracted, top estimated) | >= 250 MHz | 483 | 345 | 402 | 632 | 345.1 MHz, ss_hot, 0 uA |
| bandwidth_slow_stretch | >= 300 MHz (stretch) | | 345 | 402 | | 345.1 MHz, ss_hot, met |
| transimpedance_tt | 67 to 69 dBOhm | 67.77 to 67.96 | | | | met |
| transimpedance | 66 to 69.5 dBOhm | 67.96 | 69.26 | 68.88 | 66.42 | 69.26 at ss_hot, 66.42 at ff_cold, met |
| flatness (own) | <= 0.3 dB, 1 kHz to 10 MHz | 0.040 | 0.048 | 0.030 | 0.042 | 0.048 dB at ss_hot, met |
| input_impedance | <= 100 ohm | 57.7 | 86.7 | 82.4 | 40.0 | 86.7 ohm at ss_hot, met |
| z_capacitance | <= 160 fF | 111.8 | 126.0 | 114.7 | 103.7 | 126.0 fF at ss_hot, met |
| input_noise | <= 150 nA rms | 142.9 | | | | met |
| offset_sigma | <= 3 mV, 50 samples | 1.37 | | | | met |
| eye_opening | >= 70 % | 99.97 | 99.86 | 99.99 | 99.98 | 99.86 % at ss_hot, met |
| supply_current | <= 2.5 mA | 1.72 | | | | met |
| loop_phase_margin | >= 45 degrees | 49.4 | 50.4 | 51.4 | 48.0 | 48.0 at ff_cold, met |
| startup | >= 66 dBOhm | 67.80 | 68.89 | 68.71 | 66.44 | 66.44 at ff_cold, met |
| startup_release | <= 1 % | 4.4e-6 | 2.1e-6 | 1.3e-6 | 4.7e-6 | met |
| model_bandwidth_agreement | <= 10 %, 0 / 50 / 100 uA | 1.52 | 4.17 | 2.16 | 1.96 | 4.17 % at ss_hot, met |
| strap_drop (own) | <= 0.5 mV, 0 and 100 uA | 0.205 | 0.190 | 0.154 | 0.241 | 0.241 mV at ff_cold (VDD), met |
| yr_impedance (own) | <= 25 ohm, 1 kHz to 300 MHz | 20.7 | 23.7 | 22.8 | 17.9 | 23.7 ohm at ss_hot, met |
| yr_noise (own) | <= 61 uV rms, 1 to 300 MHz | 47.1 | | | | met |
| trim_zero (own) | -1 to 1 mV | -0.04 | -0.44 | +0.31 | +0.27 | -0.44 mV at ss_hot, met |
| trim_reach_high (own) | >= 10 mV | 12.89 | 14.34 | 11.93 | 12.44 | met |
| trim_reach_low (own) | >= 10 mV | 13.82 | 15.33 | 12.82 | 13.34 | met |
| trim_step (own) | 0 to 1 mV | 0.862 | 0.957 | 0.798 | 0.832 | met |
| headroom_zb (own) | >= 0.12 V, 30 samples | | 0.130 | 0.136 | | met |
| headroom_f (own) | >= 0.31 V, 30 samples | | 0.452 | 0.349 | | met |
| headroom_mz (own) | >= 0.15 V, 30 samples | | 0.168 | 0.239 | | met |
| headroom_out (own) | >= 0.12 V, 30 samples | | 0.453 | 0.317 | | met |

The same figures came out of `.ci/run` on a clean clone of commit b96e354 (2026-12-25), whose
sign-off runs are those that `make test` makes.

doc/electrical.md, generated from that clean clone's run (`python3 doc/electrical.py RUN`), gives
every row's minimum, typical and maximum.

The start-up rows are judged by signoff's own run: the supply ramp carries each well junction as
a capacitor of its zero-bias value at ss_hot (benches/wells_cap0.inc, its largest as the ramp
sweeps it up from zero), and the start-up device's current is read by its node voltages, since an
extraction renumbers the devices: at nbi, I_MSU = I_MREF - I_M4, on copies of MREF and M4 at the
drawn fingers' geometry that sit on buffered copies of nbi, n2 and the bias block's VDD and VSS
pins.

Each drawn block alone, `signoff run signoff/lynqor_CELL.toml` (2026-12-25), every one SIGNOFF
PASS with DRC clean and LVS matched:

| block | its row | limit | tt | ss_hot | ss_cold | ff_cold | area |
|---|---|---|---|---|---|---|---|
| lynqor_bias | nb_current: one NB unit's current | 7.5 to 12.5 uA | | | 7.72 (worst) | 11.69 (highest) | 88,618 um2 |
| lynqor_vref | yr_block_impedance: \|Z(YR)\| of the return alone, 0/50/100 uA | <= 25 ohm | | 21.27 (worst) | | 13.85 (least) | 92,775 um2 |
| lynqor_core | core_transimpedance_tt (other blocks as schematic) | 67 to 69 dBOhm | 67.92 | | | | 7,606.8 um2 |
| lynqor_trim | trim_block_step: current step into TN | 1 to 2 uA | | | 1.043 (worst) | 1.548 (highest) | 4,240.3 um2 |
| lynqor_zbuf | zbuf_bandwidth: Z to ZB into the O buffer | >= 1500 MHz | | 2149 (worst) | | 3042 (highest) | 418.95 um2 |
| lynqor_obuf | obuf_bandwidth: Z to OUT through both buffers | >= 1500 MHz | | | 1757 (worst) | 2714 (highest) | 1,687.9 um2 |

The bias block draws 190 uA at tt (148 to 224 uA over the corners; bench bias_nb's supply_ua),
against the plan's budget of 0.12 mA (architecture, Budgets); the front end's whole 1.72 mA stays
under the plan's 1.80 mA and the limit's 2.5 mA. The budget is the plan's, not a row.

## The macro

layout/lynqor.tcl places the six drawn blocks as subcells (`make layout` writes
build/layout/lynqor.gds and lynqor.lef, CLASS BLOCK): the core at the IN (west) edge with the Z
buffer, the O buffer and the trim beside it in the upper row, and the blocks with the MIM arrays,
the vref (turned upside down, so that Y, YR and NB face the core) and the bias, as a field of their
own in the lower row. Its size, from the GDS and the LEF: 782.8 x 329.3 um, 257,776 um2
(signoff's figure lynqor.area_um2 2.5778e+05), of which the blocks' bounding boxes take 195,346 um2.
`signoff run signoff/lynqor_macro.toml` (2026-12-25) ends in SIGNOFF PASS: DRC clean in KLayout's
deck and Magic's full rules, LVS matched against build/netlist/lynqor.spice (scripts/lvsnet.py: the
top's blocks, without the straps' resistors, the wire loads and the junctions, none of them layout
devices), the LEF's pins on their own metal at the edge, and the headline row above.

Pins, from build/layout/lynqor.lef (um, the macro's lower left corner at 0, 0):

| pin | direction | use | metal | edge | at |
|---|---|---|---|---|---|
| IN | input | signal | met4 | west | y 271.755 to 272.255 |
| OUT | output | signal | met3 | north | x 162.36 to 162.86 |
| TRIM0 | input | signal | met4 | north | x 261.245 to 261.645 |
| TRIM1 | input | signal | met4 | north | x 262.845 to 263.245 |
| TRIM2 | input | signal | met4 | north | x 264.445 to 264.845 |
| TRIM3 | input | signal | met4 | north | x 266.045 to 266.445 |
| TRIM4 | input | signal | met4 | north | x 267.645 to 268.045 |
| VDD | inout | power | met5 | west | y 291.0 to 309.0 |
| VSS | inout | ground | met5 | north | x 113.085 to 268.815 (the VSS band's top, its label at x 175.8 to 195.8) |

VDD and VSS are metal-5 bands across every block, with via arrays down to each block's ring or
trunk; the script prints every strap's and tap's resistance (Magic's sheet resistance, the kit's
contact resistance; build/layout/straps.txt) and spice/lynqor.spice carries them between the
blocks' supply pins. The largest spread of the blocks' VDD or VSS pins is 0.241 mV at ff_cold (row
strap_drop, at most 0.5 mV). YR's wire from R_Z's head to the return's M1 and M2 is 1.021 ohm
(under 2 ohm; r_yr in the top). The datasheet's section 12 gives the floorplan, the straps and
the wire-load table; doc/lynqor_layout.png is its picture.

## The real-number model

model/lynqor.sv is a real-number SystemVerilog model of the front end (Icarus 13, `iverilog
-g2012`), from the photocurrent at IN to OUT: the photodiode (C_PD, R_SH, R_S as module
parameters), Zin = (R_in + s L_in) || R_P || 1/(s C_X) at X, the conveyed share and F's pole, the
Z pole with R_Z in series with YR's return resistance r_yr, the buffers' pole pair, and a seeded
input noise current. Its parameters come from one file a corner, model/params/CORNER.txt, which
the model bench (benches/model.py, bench model in signoff/lynqor.toml) writes from block runs of
the transistors at that corner; `make model-params` copies them from the sign-off run. The model
bench compares the model's own bandwidth (model/lynqor_ac.sv, in Icarus) with the transistors'
at 0, 50 and 100 uA, both read against their response at 100 kHz (sign-off run, every block
extracted):

| corner | transistors, MHz (0 / 50 / 100 uA) | model, MHz | bw_error_pct | gain to Z at 50 uA, transistors / model |
|---|---|---|---|---|
| tt | 482.4 / 599.9 / 628.8 | 476.1 / 590.8 / 626.0 | 1.31 / 1.52 / 0.45 | 67.95 / 67.94 dBOhm |
| ss_hot | 344.9 / 476.6 / 463.7 | 343.2 / 456.7 / 455.6 | 0.50 / 4.17 / 1.73 | 69.26 / 69.24 dBOhm |
| ss_cold | 401.5 / 527.7 / 549.4 | 393.7 / 516.3 / 546.8 | 1.95 / 2.16 / 0.46 | 68.88 / 68.87 dBOhm |
| ff_cold | 631.5 / 744.8 / 781.7 | 619.2 / 735.0 / 779.9 | 1.96 / 1.31 / 0.23 | 66.55 / 66.55 dBOhm |

The model reads low at every corner and photocurrent, by 0.2 to 4.2 %; before the top carried the
macro's wire loads (G's 10 fF and the bias lines' 370 fF among them) it read 2.7 to 7.8 % high,
most at 100 uA, where its response falls on its X loop's resonance edge (doc/failures.md). The
row holds. model/params/ holds this run's sets (`make model-params`), and the long eye below is
from them.

The long eye, `make -j4 model-eye` (model/lynqor_eye.sv, 10,160 PRBS7 bits at
500 Mb/s, 0 to 100 uA, seed 1; scripts/model_eye.py judges 10,033 bits; plot doc/model_eye_ff_cold.png):

| corner | opening with the model's noise | without noise | model's noise at O | model's Q | model's bit-error estimate |
|---|---|---|---|---|---|
| tt | 98.65 % (215.5 mV) | 100.00 % | 0.438 mV rms | 249 | 10^-13497 |
| ss_hot | 98.65 % (251.1 mV) | 100.00 % | 0.506 mV rms | 251 | 10^-13727 |
| ss_cold | 98.83 % (241.4 mV) | 100.00 % | 0.423 mV rms | 289 | 10^-18114 |
| ff_cold | 98.50 % (181.4 mV) | 100.00 % | 0.406 mV rms | 227 | 10^-11175 |

The model's input noise is white, at the input-noise row's 1 to 300 MHz density (in_density), so
its noise at O, Q and bit-error estimate leave out the rise of the front end's input noise above
300 MHz and understate the front end's noise at O. The model's own tests
(tests/test_model.py) check a known gain and pole against its -3 dB point, a realistic set against
its equations solved in the frequency domain, a gain that holds when resistance moves from r_z to
r_yr, a step's rise, a known noise density's rms, power-up and every kind of bad parameter file.

## Planted faults

signoff plants each fault in a copy of the project and checks that it is caught (`faults` in
both sign-off runs):

- tests/faults/pair_crosswired.patch (signoff/lynqor_core.toml): the two halves of a
  common-centroid pair cross-wired in the layout; LVS fails.
- tests/faults/rz_half.patch (signoff/lynqor.toml): R_Z entered at half its length (L 5.21 um in
  place of 10.42 um) in the device table, schematic and layout; transimpedance_tt fails, 62.74 to
  62.96 dBOhm at tt in the sign-off run. The core's via plates over R_Z's body follow its length,
  so that the planted shorter R_Z does not short YR to Z in the layout.
- tests/faults/startup_gate.patch (signoff/lynqor.toml): the start-up device MSU's gate on VDD, in
  the bias's device table, schematic and layout script (so that the drawn bias still matches its
  planted schematic); startup_release fails at every corner, 16.9 to 23.0 % (16.94, 17.88, 20.46
  and 23.03 % at ss_hot, ss_cold, tt and ff_cold in the sign-off run).

## Records

These runs are outside CI; `make records` makes all of them on runs/records.toml and writes
build/records/summary.txt (this one with JOBS=6, on this tree with the macro's straps and wire
loads in the top, 2026-12-25). The error amplifier's
Gm, MC's figures, MZ's floor, the noise parts and the offset's groups use the schematic blocks
(named devices, `--schematic`); the rest use every block drawn and extracted, as the sign-off run
does.

| record | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Gm, X to TN, at 0 / 50 / 100 uA (schematic) | 1.65 mS | 1.40 mS | 1.39 mS | 1.96 mS |
| loop gain X to G at 100 kHz, least of 0 / 50 / 100 uA | 74.0 | 42.5 | 45.1 | 95.6 |
| phase margin, least of 0 / 50 / 100 uA (degrees) | 49.4 | 50.4 | 51.4 | 48.0 |
| I_MC at 100 uA (schematic) | 255 uA | 225 uA | 178 uA | 315 uA |
| MZ's least current on the PRBS7's falling edges (schematic) | 55.8 uA | 49.3 uA | 40.3 uA | 67.9 uA |
| 1 mV on VDD at O, 1 / 10 / 300 MHz (datasheet 7.4; the blocks under the estimated top, which leaves out the bias lines' coupling to the other rail in the drawn macro: the macro's rejection is worse at each frequency) | 117.0 / 119.6 / 449 uV | | 113.5 / 116.8 / 440 uV | |
| largest burst whose eye stays open; bits to recover after 1 mA (datasheet 7.5) | 300 uA; 5 | | 200 uA; 7 | |

Offset sigma at tt with the mismatch of one group of devices kept (50 samples each, schematic;
scripts/mismatch_groups.py): N and P pairs 1.56 mV, PMOS set on PL with the cascodes 0.73 mV,
trim 0.15 mV, tails 0.12 mV, bias lines 0.04 mV, output branch 0.02 mV, buffers and dividers
0.01 mV. All devices together give 1.37 mV in the sign-off run, with every block extracted; the
groups' sum of squares, 1.73 mV, is larger than the whole, as 50-sample estimates of each group
and of the whole carry their own spread.

Input noise at tt, 134.1 nA rms from 1 to 282 MHz, the record deck's decade sweep, on the
schematic blocks (benches/noise_parts.sp; the row's bench sweeps to 300 MHz); its largest devices,
input-referred: RF (I_F's degeneration, four strips) 72.0 nA, RX 48.7, R_Z 43.5, MF 34.8, MX 33.3,
MN2 29.2, MNT 28.1, ML 25.2, R0 23.5, MN1 21.2; these ten carry 84 % of the noise power (the
datasheet, section 7.6, lists more).

Crossings of the specification's ranges, each block's shortest benches on every drawn block
(fast and hot at 1.71 V, and each process corner against the other resistor corner):

| crossing | gain dBOhm | bw MHz | flatness dB | Zin ohm | C_Z fF | PM deg | ZB / VDD-F / F-Z / VDD-OUT V | trim zero mV | trim step mV | gain X to G | supply mA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.71 V, res low | 66.11 to 66.76 | 472 | 0.071 | 50.0 | 136.9 | 48.9 | 0.220 / 0.559 / 0.181 / 0.495 | +1.10 | 1.004 | 52.3 | 2.37 |
| ff, 85 C, 1.71 V, res high | 68.90 to 69.38 | 372 | 0.049 | 93.8 | 123.3 | 51.6 | 0.230 / 0.491 / 0.188 / 0.451 | +1.69 | 0.942 | 70.5 | 1.65 |
| ff, 0 C, 1.89 V, res high | 68.93 to 69.09 | 481 | 0.028 | 78.7 | 103.3 | 49.1 | 0.291 / 0.421 / 0.359 / 0.434 | +0.41 | 0.780 | 98.9 | 1.42 |
| ss, 0 C, 1.71 V, res low | 66.18 to 66.39 | 521 | 0.044 | 42.6 | 115.0 | 49.6 | 0.130 / 0.425 / 0.288 / 0.386 | +0.42 | 0.845 | 29.6 | 1.85 |
| ss, 85 C, 1.71 V, res low | 66.03 to 66.73 | 432 | 0.068 | 47.7 | 137.2 | 47.7 | 0.129 / 0.549 / 0.190 / 0.515 | -0.78 | 1.025 | 25.1 | 2.29 |

Every specification row holds at the crossings. Own rows, judged at the four sign-off corners
only, miss there: the zero trim code reads +1.10 and +1.69 mV at ff, 85 C, 1.71 V (trim_zero,
1 mV), which the trim's reach (at least 11.6 mV each way) covers, and the trim step is 1.004 mV
at ff, 85 C, 1.71 V, res low and 1.025 mV at ss, 85 C, res low (trim_step, 1 mV). The loop gain
from X to G falls under the plan's 40 at ss with low resistors (29.6 and 25.1), where the bias
current is highest and G's load has least output resistance; Zin, trim reach and offset still
hold there, and the gain target is not a row, so it is listed here as a miss. ZB's headroom reads
0.129 V at ss, 85 C, res low on nominal devices, 9 mV over the 0.12 V that headroom_zb asks of
every mismatch sample at the sign-off corners; the crossings run no mismatch.

## Open items

signoff/pending lists what is not built yet, from the plan (architecture, Modes), a row of its own
with no colon in its key: the low-gain mode, whose overload rows wait for it; the overload and
supply-rejection figures are records until then (above). Every row of signoff/lynqor.toml, of
signoff/lynqor_macro.toml and of each block's configuration is met.

`signoff run --release` was not run on this tree.

## Tools

The project needs `signoff`, the project's sign-off command (`signoff help`). Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending. It also needs ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130 kit under
`$PDK_ROOT` (default /opt/pdk), Icarus Verilog 13 for the model, GNU make, and Python 3.11 or
later with its venv module; the Makefile puts numpy, matplotlib and pytest into build/venv.

## Commands for a fresh machine

The main job: the whole front end with the 0 to 100 uA PRBS7 photocurrent at 500 Mb/s at
typical, every block drawn; prints the eye figures and writes the eye plot build/eye_tt.png (about
3 minutes; the Makefile puts numpy and matplotlib into build/venv first):

    make eye

The tests that CI runs (`.ci/run` installs make and python3-venv, then calls this): puts pytest,
numpy and matplotlib into a virtual environment under build/venv (a system Python may refuse a
plain pip install), builds the netlists and every drawn block from source, runs the project's own
tests, compares the top's estimated wire loads with the macro's extraction (`make wireloads`:
signoff extracts each block and the macro, scripts/wireloads.py fails on a low estimate), runs
`signoff run` whole on each block's configuration (signoff/lynqor_bias.toml, _core, _obuf,
_trim, _vref, _zbuf), on the macro's (signoff/lynqor_macro.toml) and then on signoff/lynqor.toml,
and prints signoff/pending:

    make test

The whole test run took 17.3 minutes on 8 cores from a clean clone (`bash .ci/run` with an empty
HOME at commit b96e354, `make test` 687 s). It ended in SIGNOFF PASS for every block's
configuration, for lynqor_macro and for lynqor, with signoff/pending holding only the part not
built yet. The longest benches are the model bench (about 3 minutes a corner), the eye (2.5 to 3.5
minutes a corner, 420 ns of transient) and the headroom rows' 30 samples at two corners; each
block's own configuration takes under a minute, the macro's about two (its DRC a minute).

## Files

- xschem/: a device table (.dev) and its typed-out schematic (.sch) for each leaf cell;
  scripts/schgen.py types them out (scripts/trimgen.py types the trim's table). spice/lynqor.spice
  is the top; spice/lynqor_wells.spice holds the four well junctions.
- layout/: one Magic script a block (lynqor_bias.tcl, lynqor_vref.tcl, lynqor_core.tcl,
  lynqor_trim.tcl, lynqor_zbuf.tcl, lynqor_obuf.tcl) and the macro's (lynqor.tcl) over one helper
  file, lynqor_lib.tcl; `make layout` writes build/layout/ (cells, GDS, the macro's LEF, each
  isolated well's area and perimeter, *_well.txt, and the straps' and YR's wire resistances,
  straps.txt and yr_wire.txt); doc/CELL_layout.png and doc/lynqor_layout.png are pictures of them
  (`make layout-png`).
- scripts/lvsnet.py writes the macro's LVS netlist from the top; scripts/wireloads.py compares
  the top's estimated loads with the macro's extraction (`make wireloads`).
- benches/: one ngspice deck a row (tz, zin, zcap, noise, offset, eye, supply, loops, startup),
  the project's own (trim, headroom, yr, straps, core_tz, and one a block: bias_nb, vref_yr,
  trim_step, zbuf_bw, obuf_bw), the macro's headline bench (macro_tz.py, tz.sp on the macro's
  extraction with the wells' junctions), the well junctions' capacitance (well_caps) and the record decks (ea,
  noise_parts, mz_floor, psrr, overload); fixture.inc, blocks.inc, photodiode.inc, wells_cap.inc
  and wells_cap0.inc are the shared bench parts; eye.py, overload.py and noise_parts.py are
  measurement scripts (product code, tested in tests/), model.py with model_blocks.sp is the
  model bench, and ngrun.py the batch ngspice run that model.py and macro_tz.py share.
- signoff/lynqor.limits.toml is the locked copy of the limits; signoff/lynqor.toml adds the cells,
  every drawn block, benches and the project's own rows; signoff/lynqor_CELL.toml signs off each
  drawn block alone and signoff/lynqor_macro.toml the macro; signoff/pending lists what is not
  built yet.
- runs/records.toml and scripts/records.sh: the record runs; scripts/overload_plot.py: the
  overload plots (`make overload-plots`).
- doc/failures.md: every design failure met, its cause and fix; doc/design_review.rst: the review
  cases and the run that covers each.
- doc/datasheet.md: the datasheet (design, pins, conditions, trim, application notes, supply
  rejection, overload, noise, the model, measurement definitions); doc/electrical.md, every row's
  min, typical and max, is generated by doc/electrical.py from the sign-off run. `make plots`
  writes doc/tz_corners.png, zin.png, noise_density.png, yr_impedance.png and eye_worst.png from
  the sign-off run's curves (scripts/plots.py).
- model/: the real-number model (lynqor.sv), its frequency-response bench (lynqor_ac.sv) and
  long-eye bench (lynqor_eye.sv), and model/params/, one generated parameter file a corner;
  scripts/model_eye.py measures the long eye.
- tests/: the project's tests (pytest); tests/cases/: the inputs they use; tests/faults/: the
  planted faults, each a patch whose first lines say it is a deliberate test bug.
