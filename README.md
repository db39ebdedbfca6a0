# Lynqor

Lynqor is the transimpedance front end of a 500 Mb/s optical receiver on SKY130: 68 dBOhm from
the photodiode to Z, at least 250 MHz to its output O, from 1.71 to 1.89 V and 0 to 85 C with
1.8 V devices only. Its core is a mirror-less current-feedback amplifier: the photodiode current
enters the low-impedance X node and reaches the high-impedance Z node through series devices of
the follower's own branch (MC, then MZ), never through a current mirror. The error amplifier that
holds X at Y is a cascoded N pair with a small folded P pair, summed at G; its PMOS sources take
their gate from a local diode that the Y half of the N pair feeds, so that a bias-line error moves
both sides of G together. The core is drawn in Magic and signed off from its extraction. A
real-number model (model/lynqor.sv) carries the front end into system simulations; the datasheet
is doc/datasheet.md.

## Block diagram

```
 VPD (= VDD on the benches)                                lynqor_vref: Y divider + MIM,
   |  photodiode: i_pd 0..100 uA, 200 fF, 1 MOhm, 20 ohm      YR = VGS(diode) + 0.25 V, R_th 0.4 kOhm, 91 pF
   v                                                          Y (no signal)        YR (R_Z's return)
  IN = X --+-----------------------------------+   I_F (PQ)     |                     |
           |            lynqor_core (drawn)    |      |         |           R_Z 2.45 kOhm
   Y ----> [N pair]--TN--[MNC]--G--RC,CC       |      v         |                     |
           [P pair]--TN   ^ PMOS set on PL <-- MN1   F --[MZ]--> Z --------------------+
           ^                  G --> [MC in own p-well]          |
           +------- X ------- I_X sink (NQ) ---+        I_0 sink (NQ) +--> lynqor_zbuf --ZB--> lynqor_obuf --> OUT
   TRIM4..0 --> lynqor_trim --TN (NMOS units from NB)         (nfet lvt SF, own p-well)  (pfet SF, own well, 100 fF)
   lynqor_bias (beta multiplier + start-up) --NB, PB (low VDsat), NQ, PQ (degenerated replicas), NC, PC--> core and buffers
```

| cell | source | what it is |
|---|---|---|
| lynqor | spice/lynqor.spice (hand-written SPICE) | the top: six blocks and estimated wire loads between them |
| lynqor_bias | xschem/lynqor_bias.sch | constant-gm beta multiplier, start-up, lines NB PB NQ PQ NC PC filtered at 25 kHz |
| lynqor_vref | xschem/lynqor_vref.sch | Y divider (no signal current) and YR (R_Z's return, 91 pF of MIM) |
| lynqor_core | xschem/lynqor_core.sch, layout/lynqor_core.tcl | error amplifier, MC, MZ, I_X, I_F, I_0, R_Z, compensation |
| lynqor_trim | xschem/lynqor_trim.sch | 5-bit offset-binary trim into TN, code 10000 is zero |
| lynqor_zbuf | xschem/lynqor_zbuf.sch | nfet_01v8_lvt source follower in its own p-well |
| lynqor_obuf | xschem/lynqor_obuf.sch | pfet_01v8 source follower in its own n-well, drives 100 fF |

Each leaf cell is kept as a device table, xschem/CELL.dev (one device a line, its nets, sizes and
the reason for its size), which scripts/schgen.py types out as the xschem schematic
xschem/CELL.sch; both are committed, the table is the one edited. benches/prbs7.inc is generated
by scripts/prbs7_pwl.py and says so in its first line.

| port of lynqor | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | input | the photodiode's anode (X) |
| OUT | output | O, into 100 fF |
| TRIM4..TRIM0 | input | static trim code, 0 or VDD; 10000 is zero, a higher code lowers X |

## Results

Every figure below comes from the whole sign-off run, `signoff run signoff/lynqor.toml` (the run
that `make test` makes), with the core simulated from its drawn layout (Magic extraction,
capacitance only) and the other blocks as schematic with estimated wire loads. Rows judged at 0,
50 and 100 uA give the worst of the three at each corner. The headline row comes first.

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst |
|---|---|---|---|---|---|---|
| bandwidth (headline: slow corner, extracted) | >= 250 MHz | 475 | **351** | 402 | 611 | 351 MHz, ss_hot, 0 uA |
| bandwidth_slow_stretch | >= 300 MHz (stretch) | | 351 | 402 | | 351 MHz, ss_hot, met |
| transimpedance_tt | 67 to 69 dBOhm | 67.84 | | | | met |
| transimpedance | 66 to 69.5 dBOhm | 67.84 | 69.08 | 68.68 | 66.57 | 66.57 at ff_cold, met |
| input_impedance | <= 100 ohm | 59.1 | 92.5 | 88.7 | 40.3 | 92.5 ohm at ss_hot, 100 uA, met |
| z_capacitance | <= 160 fF | 117.7 | 129.5 | 119.2 | 112.0 | 129.5 fF at ss_hot, met |
| input_noise | <= 150 nA rms | 144.2 | | | | met |
| offset_sigma | <= 3 mV, 50 samples | 1.53 | | | | met |
| eye_opening | >= 70 % | 93.4 | 94.0 | 94.8 | 92.2 | 92.2 % at ff_cold, met |
| supply_current | <= 2.5 mA | 1.91 | | | | met |
| loop_phase_margin | >= 45 degrees | 49.1 | 51.6 | 50.8 | 47.5 | 47.5 at ff_cold, met |
| startup | >= 66 dBOhm | no figure | no figure | no figure | no figure | tool row, see below |
| startup_release | <= 1 % | no figure | no figure | no figure | no figure | tool row, see below |
| model_bandwidth_agreement | <= 10 %, 0 / 50 / 100 uA | 5.20 | 5.19 | 6.56 | 5.73 | 6.56 % at ss_cold, 50 uA, met |
| trim_zero (own) | -1 to 1 mV | +0.01 | -3.22 | -5.45 | +3.22 | -5.45 mV at ss_cold, not met |
| trim_reach_high (own) | >= 10 mV | 13.11 | 14.86 | 14.91 | 11.77 | met |
| trim_reach_low (own) | >= 10 mV | 13.85 | 15.63 | 15.52 | 12.47 | met |
| trim_step (own) | 0 to 1 mV | 0.870 | 0.984 | 0.981 | 0.782 | met |
| headroom_zb (own) | >= 0.12 V, 30 samples | | | 0.147 | | met |
| headroom_f (own) | >= 0.31 V, 30 samples | | | 0.320 | | met |
| headroom_out (own) | >= 0.12 V, 30 samples | | | 0.195 | | met |

The start-up rows stay open with a reason that starts with 'tool:': the combined model set's
well junction (the Z buffer's isolated p-well, pw2dn, series resistance 900e-12 ohm over its
area) is below what ngspice resolves, so the supply ramp crawls at steps near 1e-14 s and the
bench stops at its bound of 10000 points with no figure. The same bench on the kit's noresistor
junctions (`make startup-standin`, run by `make test`) gives 68.96, 70.24, 69.86 and 67.56 dBOhm
and a release of 2.2e-15, 1.6e-12, 2.2e-17 and 5.1e-17 % at tt, ss_hot, ss_cold and ff_cold, with
the core as schematic. The drawn core alone is signed off by `signoff run
signoff/lynqor_core.toml`: DRC clean, LVS matched, 6728 um2, its own row core_transimpedance_tt
met and the planted layout fault (tests/faults/pair_crosswired.patch) caught by LVS.

## The real-number model

model/lynqor.sv is a real-number SystemVerilog model of the front end (Icarus 13, `iverilog
-g2012`), from the photocurrent at IN to OUT: the photodiode (C_PD, R_SH, R_S as module
parameters), Zin = (R_in + s L_in) || R_P || 1/(s C_X) at X, the conveyed share and F's pole, the
Z pole with R_Z's return to the decoupled YR, the buffers' pole pair, and a seeded input noise
current. Its parameters come from one file a corner, model/params/CORNER.txt, which the model
bench (benches/model.py, bench model in signoff/lynqor.toml) writes from block runs of the
transistors at that corner; `make model-params` copies them from the sign-off run. The model
bench compares the model's own bandwidth (model/lynqor_ac.sv, in Icarus) with the transistors'
at 0, 50 and 100 uA (sign-off run, core extracted):

| corner | transistors, MHz (0 / 50 / 100 uA) | model, MHz | bw_error_pct | gain to Z, transistors / model |
|---|---|---|---|---|
| tt | 475.4 / 608.5 / 631.4 | 467.9 / 576.9 / 602.2 | 1.57 / 5.20 / 4.63 | 67.84 / 67.83 dBOhm |
| ss_hot | 350.9 / 478.7 / 407.0 | 350.7 / 453.8 / 418.8 | 0.04 / 5.19 / 2.90 | 69.08 / 69.05 dBOhm |
| ss_cold | 402.3 / 539.4 / 547.0 | 386.5 / 504.0 / 522.3 | 3.93 / 6.56 / 4.52 | 68.68 / 68.67 dBOhm |
| ff_cold | 610.9 / 751.2 / 791.6 | 594.3 / 708.1 / 747.2 | 2.72 / 5.73 / 5.62 | 66.57 / 66.56 dBOhm |

The long eye, `make -j4 model-eye` (about 70 s; model/lynqor_eye.sv, 10,160 PRBS7 bits at
500 Mb/s, 0 to 100 uA, seed 1; scripts/model_eye.py judges 10,033 bits; plot doc/model_eye_ff_cold.png):

| corner | opening with noise | without noise | noise at O | Q | bit-error estimate |
|---|---|---|---|---|---|
| tt | 92.95 % (202.5 mV) | 93.82 % | 0.433 mV rms | 236 | 10^-12088 |
| ss_hot | 94.08 % (237.4 mV) | 95.21 % | 0.490 mV rms | 245 | 10^-13003 |
| ss_cold | 94.17 % (226.7 mV) | 94.92 % | 0.418 mV rms | 274 | 10^-16269 |
| ff_cold | 91.35 % (170.0 mV) | 92.52 % | 0.402 mV rms | 214 | 10^-9935 |

The bit-error estimate counts the front end's own input noise alone. The model's own tests
(tests/test_model.py) check a known gain and pole against its -3 dB point, a realistic set against
its equations solved in the frequency domain, a step's rise, a known noise density's rms, power-up
and every kind of bad parameter file.

## Planted faults

signoff plants each fault in a copy of the project and checks that it is caught (`faults` in
both sign-off runs):

- tests/faults/pair_crosswired.patch (signoff/lynqor_core.toml): the two halves of a
  common-centroid pair cross-wired in the layout; LVS fails.
- tests/faults/rz_half.patch (signoff/lynqor.toml): R_Z entered at half its length in the device
  table, schematic and layout; transimpedance_tt fails (62.99 dBOhm at tt). On a patched copy the
  model bench (`signoff sim signoff/lynqor.toml model --corner tt`) gives the transistors' gain
  62.995 dBOhm and the model's 62.989 dBOhm, its bandwidth still within 7.8 %.
- tests/faults/startup_gate.patch (signoff/lynqor.toml): the start-up device's gate on VDD. The
  start-up rows stand on a 'tool:' row, so the stand-in catches it: `make startup-standin` on the
  patched copy prints `release_pct over 1` (17 to 23 % at the four corners) and fails.

## Records

These runs are outside CI; `make records` makes all of them on runs/records.toml (about 10
minutes on 5 cores) and writes build/records/summary.txt. The error amplifier's Gm and MC's
figures use the schematic core (named devices, `--schematic`); the rest use the drawn core.

| record | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Gm, X to TN, at 0 / 50 / 100 uA (schematic) | 1.50 mS | 1.27 mS | 1.21 mS | 1.81 mS |
| loop gain X to G at 100 kHz, least of 0 / 50 / 100 uA | 78.9 | 48.4 | 52.5 | 99.1 |
| phase margin, least of 0 / 50 / 100 uA (degrees) | 49.1 | 51.6 | 50.8 | 47.5 |
| I_MC at 100 uA (schematic) | 242 uA | 215 uA | 168 uA | 300 uA |
| MZ's least current on the PRBS7's falling edges | 57.3 uA | 50.7 uA | 40.7 uA | 69.6 uA |

Offset sigma at tt with the mismatch of one group of devices kept (50 samples each, schematic;
scripts/mismatch_groups.py): N and P pairs 1.28 mV, PMOS set on PL with the cascode 0.65 mV, bias
lines 0.28 mV, tails 0.21 mV, trim 0.04 mV, output branch 0.02 mV, buffers and dividers 0.01 mV.
All devices together give 1.53 mV in the sign-off run.

Input noise at tt, 135.3 nA rms from 1 to 282 MHz, the record deck's decade sweep, on the schematic core
(benches/noise_parts.sp; the row's bench now sweeps to 300 MHz, doc/failures.md); its ten largest
devices, input-referred: RF (I_F's degeneration) 71.3 nA, RX 48.4, R_Z 44.3, MF 34.8, MX 33.5,
MN2 26.9, the trim's 16-unit cascode 26.6, MNT 23.4, ML 22.6, the bias reference MREF 22.0; these
ten carry 80 % of the noise power.

Crossings of the specification's ranges, each block's shortest benches on the drawn core
(fast and hot at 1.71 V, and each process corner against the other resistor corner):

| crossing | gain dBOhm | bw MHz | Zin ohm | C_Z fF | PM deg | ZB / VDD-F / VDD-OUT V | trim zero mV | gain X to G |
|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.71 V, res low | 66.80 | 404 | 50.3 | 140.6 | 49.8 | 0.249 / 0.518 / 0.351 | +0.80 | 58.0 |
| ff, 85 C, 1.71 V, res high | 69.18 | 344 | 95.7 | 127.3 | 52.4 | 0.259 / 0.453 / 0.299 | +2.71 | 75.0 |
| ff, 0 C, 1.89 V, res high | 68.92 | 487 | 79.7 | 107.6 | 49.6 | 0.310 / 0.392 / 0.292 | +4.57 | 100.5 |
| ss, 0 C, 1.71 V, res low | 66.36 | 502 | 44.8 | 123.5 | 49.1 | 0.155 / 0.395 / 0.279 | -7.06 | 37.9 |
| ss, 85 C, 1.71 V, res low | 66.73 | 414 | 49.1 | 141.0 | 49.2 | 0.155 / 0.509 / 0.400 | -5.52 | 31.0 |

Every specification row holds at the crossings. Two figures miss there: the zero trim code (the
own row trim_zero, open as above) and the loop gain from X to G, under the plan's 40 at ss with
low resistors (31.0 and 37.9), where the bias current is highest and G's load has least output
resistance. Zin, trim reach and offset still hold at those crossings; the gain target is not a
row and is listed here as a miss.

## Open items

signoff/pending lists what is not met, each with its reason:

- lynqor:spec:trim_zero, the project's own row: X - Y at the zero code is -5.45 mV at ss_cold,
  -3.22 mV at ss_hot and +3.22 mV at ff_cold against 1 mV (met at tt, +0.01 mV); four attempts are
  recorded in doc/failures.md. The trim's range covers it at every corner (doc/datasheet.md,
  section 6).
- lynqor:spec:startup and lynqor:spec:startup_release, 'tool:' rows: signoff's start-up runs stall
  on the combined set's pw2dn junction and give no figure; the stand-in (`make startup-standin`)
  meets both rows at every corner, as above.

`signoff run --release` (2026-12-24, at commit 7af3ae2): signoff/lynqor_core.toml ends in SIGNOFF PASS;
signoff/lynqor.toml ends in SIGNOFF FAIL (exit 1), since a release allows nothing open and the
three rows above are open (spec 17 of 20 items passed).

## Tools

The project needs `signoff`, the project's sign-off command (`signoff help`). Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending. It also needs ngspice 45, xschem, Magic, Netgen, KLayout, the SKY130 kit under
`$PDK_ROOT` (default /opt/pdk), Icarus Verilog 13 for the model, GNU make, and Python 3.11 or
later with numpy, matplotlib and pytest.

## Commands for a fresh machine

The main job: the whole front end with the 0 to 100 uA PRBS7 photocurrent at 500 Mb/s at
typical, the core drawn; prints the eye figures and writes the eye plot build/eye_tt.png (about
5 minutes):

    python3 -m pip install numpy matplotlib pytest && make eye

The tests that CI runs (`.ci/run` installs the packages, then calls this): builds the netlists
and the drawn core from source, runs the project's own tests and the start-up stand-in, runs
`signoff run` whole on signoff/lynqor_core.toml and signoff/lynqor.toml, and prints
signoff/pending:

    make test

The whole test run took 6.1 minutes on 8 cores from a clean clone (`bash .ci/run` with an empty
HOME at commit b7e08b7, `make test` 365 s). It ended in SIGNOFF PASS for lynqor_core and SIGNOFF
OPEN for lynqor, with everything that failed on signoff/pending. Most of that time is the eye at
four corners (about 5 minutes each) and the start-up bench, which stops at its point bound after
about 3.5 minutes at each corner; the model bench takes about 75 s a corner.

## Files

- xschem/: a device table (.dev) and its typed-out schematic (.sch) for each leaf cell;
  scripts/schgen.py types them out. spice/lynqor.spice is the top.
- layout/lynqor_core.tcl draws the core (`make layout` writes build/layout/); doc/lynqor_core_layout.png
  is a picture of it.
- benches/: one ngspice deck a row (tz, zin, zcap, noise, offset, eye, supply, loops, startup),
  the project's own (trim, headroom, core_tz) and the record decks (ea, noise_parts, mz_floor);
  fixture.inc, blocks.inc and photodiode.inc are the shared bench parts; eye.py and
  noise_parts.py are measurement scripts (product code, tested in tests/).
- signoff/lynqor.limits.toml is the locked copy of the limits; signoff/lynqor.toml adds the cells,
  the drawn core, benches and the project's own rows; signoff/lynqor_core.toml signs off the drawn
  core alone; signoff/pending lists what is not met or not built.
- runs/records.toml and scripts/records.sh: the record runs; scripts/startup_standin.py: the
  start-up stand-in.
- doc/failures.md: every design failure met, its cause and fix; doc/design_review.rst: the review
  cases and the run that covers each; doc/eye_tt.png: the eye at tt.
- doc/datasheet.md: the datasheet (design, pins, conditions, trim, application notes, the model,
  measurement definitions); doc/electrical.md, every row's min, typical and max, is generated by
  doc/electrical.py from the sign-off run. `make plots` writes doc/tz_corners.png, zin.png,
  noise_density.png and eye_worst.png from the sign-off run's curves (scripts/plots.py).
- model/: the real-number model (lynqor.sv), its frequency-response bench (lynqor_ac.sv) and
  long-eye bench (lynqor_eye.sv), and model/params/, one generated parameter file a corner.
  benches/model.py with benches/model_blocks.sp is the model bench; scripts/model_eye.py measures
  the long eye.
- tests/faults/: the planted faults, each a patch whose first lines say it is a deliberate test
  bug.
