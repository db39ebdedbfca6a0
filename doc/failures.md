# Design failures

Each failure met while building Lynqor: what failed, its cause, its fix. Figures come from
`signoff sim signoff/lynqor.toml BENCH --corner CORNER`, on the schematic for the entries of the
first cut and on the drawn core (capacitance extracted) where a line says extracted. Entries marked
scratch come from decks run by hand in hsa mode on copies of the netlists; they guided a choice and
are not figures of the product.

## Bias, first cut (lynqor_bias)

- **PB line off by tens of percent from the NB line.** The PMOS mirror of the beta multiplier ran
  at L = 0.5 um, where drain-induced barrier lowering made its copies depend on their drain
  voltage. Fix: L = 2 um for the PMOS mirror and the line copies.
- **PB line high at ff.** At ff the PMOS copy feeding the PB diode lost its saturation margin.
  Fix: a cascode (MB5) on that copy.
- **NB copies disagreed with the reference at the first try.** The block was first simulated
  without ngspice's `hsa` compatibility mode, which signoff sets; the kit picks different model
  bins in the two modes. Fix: every block figure is now taken with signoff's own settings
  (`signoff sim`, or a `.spiceinit` with `set ngbehavior=hsa`).
- **Quiet lines NQ and PQ too noisy.** The copies that make NQ and PQ put their own noise on the
  gates of I_X, I_F and I_0. Fix: each quiet line is filtered by a res_high_po resistor of about
  300 kOhm and a few pF at the gate (about 270 kHz).

## Core, first cut (lynqor_core)

- **Systematic offset of -54 mV.** The PMOS load of G and the folded NMOS sink did not carry the
  currents that balance the two pairs at X = Y. Fix: MPL's width set so that G's currents
  balance at X = Y with 50 uA of photocurrent (offset bench at tt).
- **Kit bins with small fingers.** Small devices split into many fingers (W / nf below about
  0.5 um) landed in bins whose parameters fail the model's own checks (negative Pclm) and stop
  ngspice. Fix: tiny devices use nf = 1 at W >= 0.42 um and kit multiplicity.
- **Parameter name clash.** A deck parameter `ln` shadowed ngspice's function of that name and
  broke expressions. Fix: renamed.

## Trim, first cut (lynqor_trim)

- **Trim could only move X one way.** The first plan had a fixed half-scale sink on the side of
  the error amplifier that does not reach G; with no mirror it balanced nothing, so code 10000
  left X 11 to 16 mV off and every code moved X the same way. Fix: a half-scale PMOS source
  (MH) into G balances the 16-unit sink of the top bit; the trim bench checks the zero code, the
  reach each way and the step.
- **Trim range 6 mV each way.** Units of 0.14 uA over the error amplifier's 0.37 mS gave
  0.38 mV a step. Fix: 0.28 uA a unit (W 0.84 um): 12.8 and 13.5 mV of reach, 0.85 mV a step.
- **Zero code 2.8 mV off.** The PMOS half-scale source at the width ratio of the NMOS sink
  gives about 16 % less current. Fix: MH widened to 61 um; -0.33 mV at the zero code.
- **Input impedance 104 ohm after the trim fix.** MH at 61 / 2 um put its drain junction and
  overlap, tens of fF, on G, the error amplifier's output, and slowed the follower loop: Zin at
  100 MHz rose from 95 to 104 ohm at tt. Fix: MH at L = 0.5 um like the PB diode it copies, so
  7 um carry the half-scale current; Zin 87.8 ohm, zero code -0.12 mV at tt.

## Buffers, first cut

- **O buffer gain 0.72.** The pfet_01v8 follower at L = 0.15 um had too little output
  resistance. Fix: L = 0.3 um, W = 400 um.
- **O buffer source short of current at the slow corner.** Fix: 46 units from PB.
- **Z buffer gain.** Fix: nfet_01v8_lvt at L = 0.15 um, W = 30 um.

## Benches

- **Start-up bench took more than 16 CPU minutes.** With trapezoidal integration the unbiased
  follower loop rang numerically while the supply ramped, and the time step fell to 1e-17 s.
  Fix: Gear integration in the start-up bench (5 s a run). The same run showed that X reaches Y
  about 6 us after the ramp, because the filtered PQ line settles last; the 10 uA step now comes
  at 18 us.
- **PWL current source refused.** ngspice 45 rejects the `r=` repeat on a current source. Fix:
  the PRBS7 pattern is typed out over six periods by scripts/prbs7_pwl.py (benches/prbs7.inc).
- **Trim bench lost its figures.** Each `op` makes a new plot, so vectors of the earlier codes
  vanished. Fix: each offset is kept in a variable.
- **Eye bench too slow at 5 ps steps.** Trapezoidal steps of 5 ps took 15 minutes at tt, 25 at
  ss_cold and more than 30 at ss_hot, past the sign-off's time-out for a run. At tt the eye read
  87.95 % (199.4 mV settled swing) at 5 ps and 87.16 % (204.8 mV) at 10 ps. Fix: 10 ps steps,
  2.5 minutes at tt; the opening is uncertain by about a point from the step. Scratch runs made
  outside signoff (without its hsa compatibility mode, so on other model bins) had shown Z's
  no-light level moving 10 to 30 mV with the step; they are not taken as figures.
- **Scratch runs on other model bins.** Decks rerun by hand from a run folder without a
  .spiceinit holding `set ngbehavior=hsa` select other bins of the kit and gave other levels
  (Z with no light 0.67 V against 0.82 V at tt). Fix: every scratch folder gets that .spiceinit;
  figures in this file come from signoff's runs or from scratch runs in hsa mode.


## Core, second design (lynqor_core)

- **Offset sigma 18.2 mV, zero code off by -33.6 to +14.8 mV over corners.** G balanced currents
  from two bias lines (PB and NB) over an error amplifier of 0.37 mS. Fix: every PMOS current at G
  and TN comes from a local diode (MDL) that the Y half of the N pair feeds, so a line error and a
  tail error scale both sides of G; N pair at 28 um2 a side, Gm 1.5 mS at tt. Offset sigma 1.74 mV
  at tt (50 samples).
- **Loop gain from X to G about 3.** G's load at L 0.5 with 0.21 V across it. Fix: MN2 cascoded
  by MNC, the load carries 48 uA at L 1, and the source MS below the cascode carries the rest.
  Y moved from 0.49 to 0.47 VDD to give the load room: the gain at 100 kHz went from 36 to 51 at
  ss_hot (extracted).
- **Phase margin 11 to 15 degrees (scratch).** With MNC at L 0.5 the pole at TN (MNC's gm against
  the drains of MN2, MP2, MS and the trim) sat near 800 MHz, under a crossover of 650 MHz. Fix: MNC
  at L 0.15 (small Cgs on TN), then W 16.
- **Zin against phase margin at the slow corners (scratch).** A capacitor alone at G gave either
  50 degrees and 112 ohm or 37 degrees and 99 ohm at ss_cold. The mirror's own pole (the copies'
  gates on PLD, about 30 MHz) added a doublet inside the loop. Fix: RPL (50 kOhm) keeps the copies
  at DC; RC in series with CC puts a zero near the X pole; I_X raised to 36 units (I_MC 106 uA at
  100 uA, ss_cold); the N pair at L 0.5, W 56 for more gm at the same gate area.
- **Drawn core lost Zin and phase margin.** Extraction added 62 fF at X, 44 fF at G and 51 fF at
  TN: Zin 100.5 ohm at ss_hot, 100 uA. Fix: CC from 6 x 6 to 5.5 x 5.5 um and RC to 2.3 kOhm, MNC
  to W 16: Zin 97.4 ohm at ss_hot, least phase margin 46.4 degrees at ff_cold (extracted).
- **Bandwidth 226 MHz at ss_hot, 100 uA DC; C_Z 165 fF.** MZ left saturation: Z's 100 uA level
  (YR, R_Z and R_th 1.7 kOhm, all high at ss_hot) came within 0.08 V of F, and in triode MZ's
  channel added to C_Z. Fix: R_th from 1.7 to 0.4 kOhm, YR set by a weak-inversion diode so that it
  falls 40 mV from 0 to 85 C as the Z buffer's VGS does, PC from a diode at MZ's own density
  (F then tracks VDD - 0.37 V), MZ at W 192. Least bandwidth 359 MHz at ss_hot (extracted).
- **C_Z 162.6 fF at ss_hot on the drawn core.** MZ at W 288 plus 29 fF of wiring. Fix: MZ back to
  W 192, which the levels above allow: 124.7 fF (extracted).
- **Standing current I_F - I_X - I_0 from -14 to +34 uA over corners.** The PQ reference saw
  0.6 V more VSD than MF, and at L 0.5 that moved I_F by tens of uA as VSG changed with corner.
  Fix: the NQ and PQ references are degenerated replicas of MX and MF; MQ4's drain is held at F's
  level by MQ7 (gate on PC, like MZ) and MQ2's by a 0.4 V resistor; MQ3 (an NQ unit) feeds the PQ
  diode, so I_F follows I_X + I_0. Standing current -5 to 0 uA over corners, sigma about 2 uA.
- **VDD - F under 0.31 V at ss_cold under mismatch (sigma 23 mV).** Almost all from the beta
  multiplier (a mismatch run with only its four devices varied gave 23.7 mV): its current sets
  the drop in RPC. Fix: the multiplier and its copies at L 4 and twice the width (four times the
  area): sigma 12 mV, lowest 0.32 V of 30 samples.
- **ZB 0.034 V at ss_cold with no light.** YR fell with the photocurrent through R_th and the Z
  buffer dropped 0.64 V. Fix: R_th 0.4 kOhm, the Z buffer in its own p-well (body on ZB, 0.13 V
  less VGS) and the standing current held as above: lowest ZB 0.144 V of 30 samples.
- **The drawn core can't hold the junction of MC's p-well.** Magic's extraction of the kit has no
  pw2dn device, so DW in the schematic made LVS fail. Fix: DW leaves the schematic; the extraction
  carries the junction as 11.6 fF from X to VDD. The same diode, simulated with the combined
  set's series resistance, had also slowed every transient: 100 ns of the eye took 6.6 minutes at
  tt with it and 3 s without (scratch).
- **Trim units shared one mismatch draw.** Bits built with kit multiplicity (mult=2 to 16) moved
  together. Fix: each bit is one device of 2^k fingers; unit current 1 uA for a step near
  0.9 mV at the new Gm.
- **Zero trim code over corners (own row trim_zero), not met.** Attempts, each at the four corners
  with the trim bench: (1) the local line fed by MN1, X side as drawn: -5.1 to +3.6 mV (kept);
  (2) a Y-side cascode and MP1 folded onto it, so the pair sees equal drain voltages (scratch):
  -8.9 to -3.1 mV, spread 5.9 mV, Zin 95.5 ohm at ss_hot; (3) as (2) with the PMOS set at L 2
  (scratch): spread 4.5 mV, Zin 114 ohm at ss_hot; (4) Y at 0.46 VDD (scratch): -4.4 to +3.5 mV.
  What remains is G's load against its diode: ML sees VDD - G (0.21 to 0.36 V) and MDL its own VSG
  (0.53 to 0.67 V), in opposite directions over corners, and 20 uS of ML's output conductance turns
  that into 5 to 9 uA. The trim's reach (11.8 mV and more each way) covers the drift and the
  3-sigma random offset.

## The trim's zero over corners

Entries marked scratch come from the trim bench on the schematic core (`signoff sim
signoff/lynqor.toml trim --corner C --schematic` on trial device tables); figures read tt / ss_hot /
ss_cold / ff_cold, X - Y at code 10000.

- **A cascode on MDL alone left the zero at +2.3 to +5.7 mV (scratch).** Cause: with MDL at G's
  load's drain voltage, MN1's drain (the local diode through the cascode, near 1 V) and MN2's (TN,
  near 0.3 V) still differed by 0.7 V, and the pair's output conductance turned that into current.
  Fix: MHC, a cascode on NC between MN1's drain HD and the diode line, so that HD sits at TN's
  level as MN2's drain does.
- **Trim units built from MNT's finger read 4 % high against MNT at ss_cold (scratch).** Cause: the
  units sat at TN while MNT's drain (TAILN) sat 0.3 V lower, and the comparison that sets the zero
  is the half-scale against the units, not the units against the tail. Fix: the half-scale (MH0 to
  MH3, MNT's finger, four in series) on the Y side at HD, the units at TN, both at TN's level.
- **MS with its drain on TN carried 2.5 % more than ML (scratch).** Cause: MS's drain at TN (0.3 V)
  against ML's at G (near VDD - 0.3 V). Fix: MSC, MS's cascode on Y at MDC's density, so that MS's
  drain SD sits at DL's level as MDL's and ML's do.
- **The first drawing of the cascodes failed DRC.** Cause: odd finger counts at L 0.15 put gate pads
  off the 0.01 um grid, and MHC's gate pad stood alone below the minimum metal area. Fix: even
  fingers, coordinates on the 0.01 um grid, and MHC's gate pads joined by their rail.
- **Two `signoff sim` runs of the same bench at once gave wrong figures.** Cause: both wrote the
  default folder build/signoff/lynqor and overwrote each other's files. Fix: each run names its own
  `--out` folder.
- Result on the drawn core (`signoff sim signoff/lynqor.toml trim --corner C`): +0.07 / -0.54 /
  +0.13 / +0.62 mV, within the own row's 1 mV at every corner, reach at least 11.96 mV each way,
  step at most 0.958 mV. At the record crossings (runs/records.toml) it reads +1.51 mV (ff, 85 C,
  1.71 V, res low), +2.09 (the same, res high), +0.74 (ff_cold, res high), +0.28 (ss_cold, res low)
  and -0.81 (ss_hot, res low); the crossings are not rows.

## Start-up bench

- **The follower loop was suspected of oscillating during the supply ramp.** It does not: with
  the kit's noresistor well junction (same capacitance) X, G and F rise without ringing at
  ss_cold and the ramp takes about 760 points; the loop rails (G at VDD, X near 0 V) for a few
  microseconds until PQ lets I_F exceed I_X, then X reaches Y (scratch runs in plain ngspice).
- **Start-up bench timed for the old lines.** With the line filters at 25 kHz the lines settle
  to 1 mV 34 to 69 us after the ramp and Z 55 to 87 us after it. Fix: the 10 uA step at 120 us,
  Z read 1.6 us after it, and no figure unless Z moved less than 1 mV in the 10 us before the
  step.
- **Start-up bench ran to the sign-off's 30-minute time-out.** Fix: the transient is bounded to
  10000 points (a healthy run takes about 2500) and gives no figure from an unfinished run, so
  each corner ends in about 3.5 minutes.

## Open

Failures seen and not fixed; each stands in signoff/pending with its figure.

- **Start-up ramp does not finish on the combined set's well junctions (a simulator matter).**
  From 0 V with uic the time step falls to about 1e-14 s during the 1 us ramp; since the Z
  buffer has its own p-well this happens at tt too (stopped near 0.44 us at tt and ss_cold,
  0.54 us at ss_hot, 1.04 us at ff_cold). Cause: the pw2dn and pd2nw models carry a series
  resistance of 900e-12 ohm over the area in um2 (1.5e-11 ohm at ZB), below what a double
  resolves at a node near 1 V, so the junction's current is resolved only in steps of about
  10 uA and every node jitters from point to point. Runs that did finish on the first cut were
  wrong: X was 1.1 to 1.4 V off during the ramp and the settled state carried 1 to 4 uA of false
  current at X. Tried on short windows, without a setting that holds at every corner:
  integration method and order, reltol, abstol with vntol, chgtol, trtol, newtrunc, itl4, gmin,
  bypass, no uic with gmin and source stepping, .nodeset, and time steps and maximum steps from
  0.2 to 50 ns; trapezoidal at 10 ns finished the first cut's four corners and stalled at ff_cold
  once the lines were at 25 kHz. The junction is real and stays in the Z buffer's schematic; the
  isolated well saves the Z buffer 0.13 V of VGS, which the level plan needs. Stand-in: `make
  startup-standin` runs the same bench on the kit's noresistor junctions at every corner (met at
  all four; figures in the README).

## Real-number model (model/lynqor.sv, benches/model.py)

Entries marked scratch come from numpy runs on AC curves that scratch decks wrote at the four
corners; they chose the model's form and are not figures of the product.

- **Zin as R + sL alone put the model 30 to 85 % above the transistors (scratch).** The series
  form rings with the photodiode's 200 fF at about 1.2 GHz with almost no damping. Cause: above
  the follower loop's crossover Zin stops rising and levels at 1/gm of MC (about 400 ohm), and X's
  own 300 fF shunts it. Fix: Zin = (R_in + s L_in) || R_P || 1/(s C_X), R_P and C_X read at 2 GHz
  once the loop branch is taken off, as architecture's Zin = 1 / (gm_MC |1 + T|) has it.
- **With that input the model still read 15 to 70 % high without F's pole (scratch).** Cause: the
  conveyed current reaches Z through F, whose capacitance (MF, MC's drain, MZ's source) against
  MZ's gm makes a pole at 400 MHz to 1.3 GHz, lowest at 0 uA where MZ carries least. Fix: the
  conveyed share alpha and its pole f_f, read from a run with Z held at AC ground, after the share
  that C_X takes.
- **A single buffer pole put the model 7 to 14 % low (scratch).** Cause: v(O)/v(Z) of the two
  followers is flat with a slight peak to 500 MHz (a pole pair with Q near 0.77), not one pole.
  Fix: a pole pair whose Q comes from the peak and whose f_b from the -3 dB point.
- **The model's eye opened to 99.99 % against the transistors' 93 % at tt (scratch, the first
  long-eye run).** Cause: the model held R_Z to a fixed level, while YR's R_th (0.45 kOhm) behind
  its 91 pF gives a baseline shift with the pattern's density. Fix: YR in the model (r_th, c_yr
  from the Z run down to 1 kHz); the long eye reads 92.95 % at tt (`make -j4 model-eye`).
- **The matrix exponential returned nonsense on a test set with poles near 1 THz**
  (tests/test_model.py, a gain of -6e9 V/A). Cause: the buffer's second state was dvo/dt, so
  (2 pi f_b)^2 entered the matrix, and currents sat beside voltages: 50 halvings before the
  Taylor series. Fix: the second buffer state in volts (dvo/dt over 2 pi f_b), and the currents
  counted across 1 kOhm while the exponential is taken; 14 halvings, the test set's gain 2500 ohm.
- **Icarus ran the model at 66 us a step.** Cause: the matrix-vector product in loops over real
  arrays. Fix: the product written out with constant indices, 3.9 us a step, so that the AC
  bench takes about 15 s a photocurrent and the long eye about 60 s a corner.
- **Icarus 13 passes no `string` parameter to an instance** ("Unable to bind variable"). Fix:
  untyped parameters for the file names. `edge` and `before` are keywords of SystemVerilog and
  were renamed.
- **The model bench found no noise spectrum.** Cause: ngspice numbers its plots across types
  inside a loop (noise4, noise5 after four AC runs and an operating point), so `setplot noise1`
  failed. Fix: the integrated plot is read where noise leaves it, the spectra from `setplot
  previous`. The noise sweep also had to reach past 300 MHz: `dec 20 1e6 3e8` ends at 282 MHz.

## Noise bench (benches/noise.sp)

- **The input noise row integrated to 282 MHz, not 300 MHz.** The sweep `dec 20 1e6 3e8` stops
  at its last decade point below 300 MHz, 281.8 MHz, and ngspice's inoise_total integrates over
  the sweep it has: 138.1 nA at tt. Found when the model bench, which integrates its own spectrum
  to exactly 300 MHz, read 8.34 pA/rtHz over 1 to 300 MHz, 144.2 nA. Fix: a linear sweep in
  1 MHz steps from 1 to 300 MHz; the row reads 144.2 nA at tt (`signoff sim signoff/lynqor.toml
  noise --corner tt`), against 150. The record deck benches/noise_parts.sp keeps the decade sweep
  for its per-device breakdown, so its figures (README, Records) cover 1 to 282 MHz.

## Flat transimpedance, third design

- **Gain read in the wrong place.** The tz bench read the gain at 10 MHz, above the corner of the
  passive YR (0.4 kOhm behind 91 pF, about 4 MHz), where R_th no longer adds to R_Z. Read at
  100 kHz the same design gave 70.14 to 70.39 dBOhm at ss_hot (limit 69.5), a flatness of 1.3 dB
  from 1 kHz to 10 MHz and 245 MHz against the 100 kHz gain (`signoff sim signoff/lynqor.toml tz
  --corner ss_hot`, drawn core, before the junction below). Fix: tz reads the gain at 100 kHz,
  the bandwidth against it and flatness_db from 1 kHz to 10 MHz at every photocurrent (own row
  flatness); YR became an active return (below).
- **MC's well junction missing from every simulated netlist.** Magic's extraction of the kit
  carries the isolated p-well only as its 0.12 fF/um2 overlap with the deep n-well (11.6 fF),
  while the kit's pw2dn at the drawn 96.35 um2 and 39.38 um gives 38.2 fF at tt and 47.8 fF at
  ss_hot at X's bias. Fix: spice/lynqor_mcwell.spice holds the kit's junction at the drawn area
  and perimeter, instantiated once in the top (and in benches/blocks.inc for the benches that
  place the core alone); the layout script writes the area and perimeter it drew
  (build/layout/mc_well.txt) and tests/test_mc_well.py (now tests/test_wells.py) holds the netlist to them. Magic's 11.6 fF
  overlap stays in the extraction beside it.
- **The eye stalls on MC's junction.** With the kit's pw2dn at X the 1 us eye at tt ran past
  10 minutes of CPU without finishing; the junction's series resistance of picoohms holds the
  step near 1e-14 s, as on the start-up ramp. Fix: the eye bench and the record deck mz_floor
  include benches/mcwell_cap.inc, a 47.8 fF capacitor (the junction at ss_hot, X at 0.805 V):
  3.5 minutes and 93.9 % at tt. Every other bench, the supply transient included (4 s), keeps the
  kit's junction.
- **The start-up stand-in would have kept the combined set's junction at X.** It swapped the
  junctions in the cells' netlists only, and MC's junction sits in the top's own file. Fix: every
  included netlist that calls a junction is swapped into a copy in the run folder; 3 junctions
  swapped at tt, 68.96 dBOhm (`python3 scripts/startup_standin.py --corner tt`).

## YR's active return (lynqor_vref)

Entries marked scratch come from `signoff sim` on decks under build/scratch (the trial return
alone on lynqor_bias with a test current, or the whole front end with an operating point).

- **A flipped follower with a PMOS M1 held YR at 37 to 63 ohm at DC (scratch, tt).** Cause: M1's
  drain node sits one VGS of the shunt above ground, so M1 (pfet_01v8_lvt) kept only 0.3 V and its
  gds (48 to 190 uS) set the node's gain; a separate pull-up had to carry M1's current and M2's,
  so M2 ran at 56 uA and 1.2 mS. Fix: an NMOS common gate M1 into a PMOS source, a follower MSF
  from its drain to M2's gate, so M1's drain sits a VGS above the gate and M1's current is M2's:
  5 to 8 ohm at DC within the same current.
- **|Z(YR)| peaked at 24 to 29 ohm near 100 MHz with C2 alone (scratch, tt and ss_hot).** Cause:
  above its drain node's pole the loop looks like an inductance, C_A / (gm1 gm2), which
  resonates with C2. Fix: RS, 10 ohm in series with C2, near sqrt(L / C2): the return and the
  damped MIM add to a nearly constant resistance, 15.1 ohm at tt and 19.5 ohm at ss_hot
  (`signoff sim signoff/lynqor.toml yr`).
- **With M1 and its replica MR on the substrate, MR's PMOS source left saturation at ss_cold
  (scratch).** Cause: body effect put MR's gate 0.7 V above YR, 1.59 V, 0.12 to 0.2 V under VDD at
  1.71 V; MR's current fell 11 % below the sink that takes it out of P, and P moved 50 mV.
  Fix: M1 and MR in their own p-well with the body on YR, so MR's gate sits 0.55 V above YR.
- **P read 48 mV low with the replica in a p-well of its own on P (scratch, tt).** Cause: the
  combined set's pw2dn (series resistance 900e-12 ohm over the area) on P left the operating point
  3.6 uA off Kirchhoff's law at P; the same circuit with zero-volt sources beside P solved 48 mV
  higher. Fix: MR shares M1's p-well on YR (its source P sits within millivolts of YR), so the only
  junction is on YR, whose loop takes any such error up at a few ohm.
- **YR's level spread 13.8 mV sigma at ss_cold (30 samples, scratch) and headroom_zb fell to
  0.139 V against 0.147 V with the passive divider (`signoff sim signoff/lynqor.toml headroom
  --corner ss_cold`).** Cause: MR's 10 uA enters P and one local NB copy takes it back out; with
  single NB units (W 3, L 0.5, 6.7 % sigma each) the difference moved P through its 12 kOhm.
  Fix: the local NB copies at L 2 (W 5.4, 11 um2) and MR's PMOS pair at L 4: 5.3 mV sigma,
  headroom_zb 0.163 V at ss_cold and 0.161 V at ss_hot.
- **The model bench stopped on the active return: "Z is not R_Z to a decoupled YR with C_Z",
  r_th 0.686 ohm and c_yr -1.03e-8 F at tt (`signoff sim signoff/lynqor.toml model --corner tt`).**
  Cause: the model still carried YR as a divider behind 91 pF; the active return holds YR at a few
  ohm with no corner near 3 MHz, so the capacitance read there came out negative. Reading YR off
  Z's impedance at low frequency less r_z would not do either: at tt and 50 uA Z reads 2563.44 ohm
  at 100 kHz and 2564.32 ohm at 100 MHz, while YR's own real part is 7.7 and 11.2 ohm there. Fix:
  YR is one resistance r_yr in series with R_Z, read at YR itself (a test current into YR,
  benches/model_blocks.sp) at 10 MHz, r_z corrected by Z(YR) at 100 MHz, and the bench stops if
  Z(YR) strays from r_yr by more than 1 % of r_z from 1 kHz to 1 GHz.

- **With the active return the eye ran 8.6 minutes at tt for 1 us, and the 420 ns run 12 minutes
  at ss_cold (`signoff sim signoff/lynqor.toml eye --corner ss_cold`).** Cause, in two parts. YR no
  longer wanders, so 600 ns of settling before the judged period were no longer needed: on the
  1 us runs the opening read from 50 to 700 ns agreed within 0.2 % at tt, ss_hot and ff_cold. And
  at ss_cold, under signoff's `ngbehavior=hsa`, the Z buffer's well junction (the kit's pw2dn,
  1.5e-11 ohm in series at ZB) cost 181,573 Newton iterations for the first 120 ns against 26,184
  with a capacitor in its place (scratch copies of the run folder; the same deck without
  `ngbehavior=hsa` took 2 minutes). Fix: the eye runs 420 ns and judges one PRBS7 period from
  150 ns; the Z buffer's junction left its cell for spice/lynqor_wells.spice beside MC's (renamed
  from lynqor_mcwell.spice), so that the long transients (eye, overload, mz_floor) include
  benches/wells_cap.inc, where it is 30.2 fF, its value at ss_hot with ZB at 0.426 V (100 uA).
  Every other bench keeps the kit's junction; tests/test_mc_well.py (now tests/test_wells.py) holds each deck with the top
  to one of the two files and the buffer's cell free of its own junction.
- **The gain missed 66 dBOhm at a crossing once YR's R_th left it: 65.86 dBOhm at ss, 0 C, 1.71 V,
  res low (`make records`, crossing_ss_cold_rlow), and ff_cold read 66.12 against 66.** Cause:
  R_Z (L 10.15) had been centred with R_th's shelf in the gain. Fix: R_Z at L 10.42 (+0.21 dB):
  66.32 dBOhm at ff_cold and 69.21 at ss_hot, 66.06 and 69.34 at the two extreme crossings
  (`signoff sim signoff/lynqor.toml tz --corner C`, `signoff sim runs/records.toml tz --corner C`).

## Supply rejection and overload (benches/psrr.sp, benches/overload.sp, records)

- **The supply-rejection and overload decks simulated without MC's well junction.** Cause: both
  came in beside the junction's file and included the top alone. Fix: psrr.sp includes the kit's
  junction, overload.sp the long transients' stand-in, and tests/test_mc_well.py (now tests/test_wells.py) now holds every
  deck that includes the top to exactly one of the two.
- **The supply-rejection deck gave no figure ("RHS invalid").** Cause: a vector made by `let`
  belongs to the plot of its analysis; the next `ac` opens a new plot that does not see it. Fix:
  the supply run's |v(out)| is carried into the photocurrent run as a variable (`set
  supply_value = $&supply_out`).
- **The overload deck wrote one file named `overload_`.** Cause: ngspice reads `$ua.txt` as the
  variable `ua.txt`. Fix: `overload_{$ua}.txt`.
- **Whole overload runs at tt and ss_cold gave no figure, their waveforms complete.** Cause: an
  echo line used `$&length(time)`, which ngspice can't expand, and any ngspice error voids the
  run. Fix: the count made by `let` first; about 10 minutes a corner lost.
- **At ss_cold the eye in the burst closed at 300 and 500 uA and opened again by 8 mV at 1 mA.**
  Cause: at 300 uA MC cuts off (X falls to 0.14 V) and O sticks, while at 1 mA O sits at its
  upper limit through the burst. A plain largest open amplitude would have read 1 mA. Fix: the
  bench gives the largest amplitude up to which every listed one stays open (200 uA at ss_cold).

## The bias block drawn (layout/lynqor_bias.tcl, signoff/lynqor_bias.toml)

- **LVS: PB, PQ and PC shorted, and NQ with NC.** Cause: the filter strips stood side by side at
  the band's left, so each line's run under the MIM field to its own column crossed the next
  columns' edge straps (m3) and stub runs (m4). Fix: each filter strip under its own MIM column.
- **LVS: pbu and rpc joined, and SQ2 and SQ3 on NC.** Cause: two m3 drops on one x, one from a
  resistor head down to its track and one from a lower track down to a device (RFPB's head over
  MC3's source; the NC drop to MB5's gate under RQ2's head). Fix: RFPB 2 um left, and RNC, RQ5,
  RQ2, RQ3 right of the small NMOS, so that no head stands over a device drop.
- **LVS: the diodes MB2, MB4, MC2 and MC3 open at the gate.** Cause: the vias stood on a column's
  x past the end of the gate rail (or, at MB4, no m3 joined the strap to the rail). Fix: the rail
  runs on past the last column and the tap sits beside the strip, the strap carried out to it.
- **DRC: m1 area (met1.6) on the loose bottom gate pads of MC3 and MQ7 (L 0.35).** Fix: both
  sides of their gates railed, as the core does for MZ.
- **DRC: m3 spacing (m3.2) between RFPB's drop and MB4's, 0.47 um apart on one net.** Fix: one m3
  bar joins them at their track.
- **The NB unit reads 7.44 uA at ss_cold against 7.5 (nb_current; 7.36 uA on the schematic).**
  Cause: RB (res_high_po, high at ss_cold) and the lvt threshold set the beta multiplier's current
  low at 0 C; the drawn block adds 0.08 uA. Unmet: tt 9.59, ss_hot 8.88, ff_cold 11.25 uA
  (`signoff run signoff/lynqor_bias.toml -j 2`). Fix: RB from L 34 to L 33 um (7.7 kOhm), which
  sets an NB unit at 10.0 uA at tt as the plan has it (9.6 uA at L 34); every current of the front
  end follows it up by about 4 %. Drawn: 7.72 uA at ss_cold, 11.69 uA at ff_cold
  (`signoff run signoff/lynqor_bias.toml`); the front end's rows re-run on it.

## The drawn trim and buffers (layout/lynqor_trim.tcl, layout/lynqor_zbuf.tcl, layout/lynqor_obuf.tcl)

- **The O buffer's LVS failed: "the device at (1.475, 0) reaches the rest of its net only through
  the well or substrate" (`signoff run signoff/lynqor_obuf.toml`).** Cause: M1's guard ring, which
  takes M1's drains, met the block's outer ring (the VSS pin) only through the substrate. Fix: metal
  1 bars join the two rings below and on both sides of M1.
- **The O buffer's bandwidth missed 1500 MHz: 1467.2 MHz at ss_cold and 1498.8 at ss_hot on the
  schematic, 1196.8 at ss_cold on the first drawing.** Cause: the extraction put 97 fF from OUT to
  VSS and 53 fF from OUT to VDD beside the 100 fF load, most of it between full-length source and
  drain column metal of M1 and M2, and 0.12 fF/um2 of n-well area capacitance on M1's own well,
  which spice/lynqor_wells.spice carries as lynqor_obwell's junction as well. Fix, in part: column
  metal only where the straps land (68.5 and 25.6 fF) and M1's well as small as its ring allows
  (330.18 um2): 1275.6 MHz at ss_cold, 1315.4 at ss_hot, 1622.2 at tt, 2006.4 at ff_cold, still
  unmet. Then M1 at L 0.2 W 266 (14 fingers) in place of L 0.3 W 400 (20), at one W/L: its gate,
  its well (209.85 um2) and its column metal shrink by a third while its gm at 460 uA holds, and
  the follower's gain at 1 MHz stays 0.88 (L 0.15 W 200 gave 2219 MHz on the schematic but a gain
  of 0.83). Met: 1694.3 MHz at ss_cold, drawn (`signoff run signoff/lynqor_obuf.toml`).
- **The trim's DRC failed LU.2 at 175 places: N-diff farther than 15 um from a p tap.** Cause: the
  strips are 37 um long with the ring as the only tap. Fix: a p tap row across each gap between
  strips; its contacts first met the ring's (licon.2, ct.2, mcon.2), so they stop 0.6 um short of
  the row's ends.

## lynqor_vref drawn (layout/lynqor_vref.tcl, signoff/lynqor_vref.toml)

- **RS cannot be drawn at L 0.5: Magic reports P+ poly.1a (xhrpoly width < 0.35 um) on every strip.**
  Cause: the kit's res_high_po PCell draws the body 0.16 um shorter than l, so l 0.5 leaves a
  0.34 um body. Drawn at l 0.51 (0.35 um body) DRC is clean, but LVS then reads W 57.3 L 0.51
  against the table's L 0.5 (`signoff run signoff/lynqor_vref.toml -j 2`). Fix: RS at L 0.51 in
  xschem/lynqor_vref.dev (mult 10, W 5.73), about 0.5 % more RS.
- **With RS in the table the NB copies' strip could not take three one-finger devices.** Cause:
  three drains in one strip need a source between each pair. Fix: MRC, MBR and MBD split into four
  fingers each (W 5.4, L 2 as before) in ABCCBA pairs, with DB1 and DB2 as off end fingers.
- **The first array joins put metal 3 0.9 um from the small arrays' capm (capm.11, 1.34 um).** Fix:
  their bottom-plate strips at 1.7 um from the capm edge.
- **The extracted block at ss_cold gave 1534 ohm at YR: the operating point had M2 off (B at
  0.13 V) and YR at 0.61 to 0.72 V, with 170 uA missing from YR's node.** Cause: the well
  junction's series resistance (1e-11 ohm, spice/lynqor_wells.spice) is below ngspice's resolution,
  so YR's balance is solved only in steps of tens of uA; the schematic had landed on the right
  point by chance. Fix: benches/vref_yr.sp gives the junction its own branch (a zero-volt source in
  series); all four corners then settle with YR at 0.81 to 0.87 V and M2 on. The lasting fix came
  after: every junction on the kit's noresistor model (below), and the zero-volt source went.

## Every block extracted: the well junctions and the start-up rows

- **A reverse-biased well junction carried up to 20 uA in the operating points.** With every block
  extracted, the first whole sign-off run read 274 MHz at ss_hot (330 MHz on the tree before) and
  the ss_hot ZB at 0.136 V at 0 uA. Cause: the combined model set's pw2dn and pd2nw carry a series
  resistance of 900e-12 ohm over the area in um2 (about 1e-11 ohm), and at X's 0.8 V a double's
  last digit across it is about 16 uA, so ngspice resolved the junction's current only in such
  steps: an operating point at ss_hot put 17 uA through MC's junction and -20 uA through YR's
  (read through 10 ohm in series, which did not cure it), and the vref bench had settled once with
  M2 off. Fix: spice/lynqor_wells.spice instantiates the kit's noresistor junctions
  (libs.tech/ngspice/parasitics, included by each configuration), their capacitance tied to the
  corner's own parameters of the combined set (47.8 fF at X at ss_hot, as the combined set's
  junction gives). The junction currents read 3 to 6 pA, ZB at ss_hot rose to 0.179 V at 0 uA, and
  the bandwidth at ss_hot read 345 MHz (`signoff sim signoff/lynqor.toml tz --corner ss_hot`).
- **The start-up rows gave no figure on the extracted bias: "argument out of range for divide".**
  Cause: the bench read MSU's and MREF's currents as device parameters (@m...[id]), and an
  extraction renumbers the devices. Fix: the bench reads the start-up device's current by KCL at
  nbi, I_MSU = I_MREF - I_M4, on copies of MREF and M4 that sit on buffered copies of nbi, n2 and
  VDD. Copies at the schematic's geometry (one device of four fingers) read a release of 0.29 % at
  ss_cold, their drain current 22 nA off the drawn devices'; copies of the extraction's fingers
  (four devices of one finger, its diffusion areas) read 2.3e-6 %.
- **The start-up ramp: capacitor stand-ins, the junctions themselves, then the stand-ins again.**
  The ramp on the combined set's junctions had stalled at every corner (the 'tool:' rows). With
  each junction a capacitor of its zero-bias value at ss_hot (benches/wells_cap0.inc) it ran at
  every corner (67.78, 69.05, 68.65 and 66.41 dBOhm at tt, ss_hot, ss_cold and ff_cold, the bias
  as schematic). On the noresistor junctions above it ran too (38 s at ss_cold), but the planted
  start-up fault then stopped at the first time point, and so it did on the capacitors until the
  fault was drawn in the layout too (below); the ramp keeps the capacitors, each the largest value
  its junction takes on the ramp. The long transients keep theirs (benches/wells_cap.inc): the eye
  at ss_cold on the junctions themselves ran more than 7 minutes and was stopped, against about
  3 minutes on the capacitors.
- **OUT's n-well is counted twice.** Magic's extraction gives every n-well 120 aF/um2 to the
  substrate (about 25 fF on the O buffer's 209.85 um2 well) and spice/lynqor_wells.spice adds the
  kit's junction of the same well (45.4 fF at ss_hot); MC's, ZB's and YR's p-wells get Magic's
  120 aF/um2 overlap to their deep n-wells beside the kit's junction in the same way. Left as is:
  the sum errs on the side of more capacitance at OUT, X, ZB and YR; a capacitance-only
  extraction can't drop one well's share.
- **With the junctions' true operating point, headroom_mz missed: F - Z 0.130 V at ss_hot (limit
  0.15, 30 samples), while headroom_zb had 0.162 V (limit 0.12).** Cause: the junctions' spurious
  currents had held Z about 40 mV low; at its true level Z left MZ too little at 100 uA. Fix: I_0
  up by about 22 % (R0 from L 34.15 to 26.8 um, M0 as it was), which takes Z 36 mV lower at
  ss_hot: headroom_mz 0.169 V and headroom_zb 0.130 V at ss_hot (R0 at L 28 first gave 0.154 and
  0.136 V; `signoff sim signoff/lynqor.toml headroom --corner ss_hot --samples 30`).
- **Then yr_impedance missed: 25.07 ohm at ss_hot, 0 uA (limit 25).** Cause: with more I_0, R_Z
  takes about 12 uA back out of YR at no light, and the return's shunt M2 runs with that much less
  current and gm. Fix: I1 from 15 to 17 MPD units (170 uA): 22.4 ohm at ss_hot.
- **The start-up fault's run stopped at the first time point ("Timestep too small"), so signoff
  saw no row go from pass to fail.** Cause: the patch changed MSU's gate in the bias's table and
  schematic only; with the bias simulated from its layout, the drawn bias no longer matched the
  planted schematic. Fix: the patch draws the fault too (MSU's gate off x's track and up to the
  n-well ring on VDD); LVS matches and startup_release reads 17.0 to 23.1 %. A first try with the
  gate on MSU's own drain n2 read 0.046 % at tt and would have caught nothing.
- **model_bandwidth_agreement read 8.80 % at ss_hot, 100 uA (limit 10), 4.53 % at most before.**
  Cause, in part: the buffers no longer peak (M1 of the O buffer at L 0.2), and the reader of their
  pole pair took q_b from the peak alone, 0.707 with none; the O buffer's pair reads 0.68 at
  ss_hot. An Icarus run of the ss_hot set with q_b at 0.6 read 343.7 MHz against 359.0 at 0.707.
  Fix: q_b and f_b from the -3 dB point and the magnitude at half of it (exact for any pair,
  tests/test_model_bench.py); worst 7.75 % (`signoff sim signoff/lynqor.toml model --corner
  ss_hot`). Left: at 100 uA the model's response falls on its X loop's resonance edge at 483.7 MHz
  at ss_hot for every set tried, against 448.9 MHz on the transistors.

## The macro (layout/lynqor.tcl, signoff/lynqor_macro.toml)

- **The macro's extraction with the four junctions added was refused as its `extracted`
  netlist: "model__parasitic__diode_pw2dn_noresistor: 3 in the layout, 0 in the schematic".**
  Cause: signoff matches a project's own netlist against the schematic, and the junctions are no
  layout devices, so they can be in neither the LVS netlist nor an `extracted` one. Fix: the
  headline row's bench is a command (benches/macro_tz.py) that adds the junctions to the netlist
  that signoff hands it ($SIGNOFF_NETLIST, Magic's flat netlist of lynqor) on the extraction's
  names of the top's nets, and runs benches/tz.sp on it.
- **R_Z's head reached YR through one via1 and one via2, about 7.9 ohm, against the 2 ohm that
  YR's wire may have (review R30).** Fix: the core's script draws arrays over R_Z's lower head and
  on up over its body to a metal-4 plate (the head's own li-to-m1 contacts 0.39 ohm, the arrays
  0.39 ohm); with the top's metal-5 bar and the vref's arrays on the return's m2 strap, YR's wire
  is 1.033 ohm (build/layout/yr_wire.txt).
- **The first assembly of the macro had 47 DRC errors in Magic's full rules.** Causes: metal-5 and
  metal-4 L-routes drawn as legs that stop at the corner's centre (a notch under the width at every
  corner); the via1 pads of PQ and PC set between two gate-contact pads of the core's rails
  (0.035 um from each); the NB drop onto the vref's NB strap at a place where a second metal-4
  line runs 0.2 um beside it; the Z buffer's ring top taken as 0.21 um of metal 1 (the finder's
  range of pad centres, not the line). Fixes: legs run on by half their width (`path`), the vias
  placed inside one contact pad each, the drop moved to x 80 where the strap stands alone, the ring
  top taken whole (0.41 um).
- **Every estimated wire load but cw_in and cw_z was below the macro's extraction: ZB 4.7 fF
  (estimate 3), OUT 9.4 (5), TN 44.0 (2), the bias lines 218 to 364 fF (20).** Cause: the estimates
  were set before the floorplan; TN and HD cross the upper row on metal 4 (about 190 um), and the
  bias lines run about 700 um from the bias's line heads round the vref to the core. Fix: cw_zb
  5 fF, cw_out 10, cw_tn 45, cw_line 370 on all six lines (NC and PC newly loaded), and loads of
  their own on HD (45), G (10), Y (20) and YR (15), each at least its net's top wiring (`make
  wireloads`); every row re-run.
- **The straps first spread the blocks' VSS pins by 0.44 mV at ff_cold (bench straps, limit
  0.5 mV), with VSS entering at the west edge.** Cause: every block's VSS current crossed the upper
  band from the core's end, and the bias's on through the join and the lower band. Fix: the Z
  buffer's VSS taken on two ring sides and the O buffer's on both, on wider metal-4 straps, and
  the VSS pin moved to the north edge between the buffers, where the band splits the current:
  0.14 mV (VDD 0.24 mV) at ff_cold.
- **With the straps in the top, startup_release read 0.16 to 0.18 % at every corner (4.8e-6 %
  before).** Cause: the bench's copies of MREF and M4, which read the start-up device's current by
  KCL at nbi, sat on the macro's VDD pin and on ground, 0.2 mV from the bias block's own pins
  behind the straps. Fix: the copies sit on buffered copies of the bias's VDD and VSS pins
  (xdut.vdd_b, xdut.vss_b): 4.7e-6 % at ff_cold (`signoff sim signoff/lynqor.toml startup
  --corner ff_cold`).
