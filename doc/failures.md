# Design failures

Each failure met while building Lynqor: what failed, its cause, its fix. Figures come from
`signoff sim signoff/lynqor.toml BENCH --corner tt` on the schematic unless a line says otherwise.

## Bias (lynqor_bias)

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

## Core (lynqor_core)

- **Systematic offset of -54 mV.** The PMOS load of G and the folded NMOS sink did not carry the
  currents that balance the two pairs at X = Y. Fix: MPL's width set so that G's currents
  balance at X = Y with 50 uA of photocurrent (offset bench at tt).
- **Kit bins with small fingers.** Small devices split into many fingers (W / nf below about
  0.5 um) landed in bins whose parameters fail the model's own checks (negative Pclm) and stop
  ngspice. Fix: tiny devices use nf = 1 at W >= 0.42 um and kit multiplicity.
- **Parameter name clash.** A deck parameter `ln` shadowed ngspice's function of that name and
  broke expressions. Fix: renamed.

## Trim (lynqor_trim)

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

## Buffers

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

## Open

Failures seen and not fixed yet; each row stands in signoff/pending with its figure.

- **Input noise 224 nA rms at tt against 150.** Input-referred parts at tt, from a per-device
  .noise breakdown of the noise bench rerun in hsa mode: the quiet sources I_X (129 nA), I_F
  (95) and I_0 (77), R_Z (66), the fold sink MSN (58), G's load MPL (46), the bias reference
  (45) and the NQ line's filter resistor (44). Long devices at moderate overdrive still have too
  much gm for their current. Likely fix: resistor degeneration of I_X and I_0, where X and Z
  leave room, a lower-gm I_F, and larger filter capacitors on the quiet lines.
- **Offset sigma 18.2 mV at tt against 3.** Without a mirror, G balances independent currents
  (the PMOS load, the NMOS pair's half-tail, the fold); their mismatch over the amplifier's small
  transconductance (about 0.37 mS) dominates. The same structure gives a systematic offset that
  follows the NB to PB ratio over corners: -33.6 mV at ss_cold, +14.8 mV at ff_cold at the zero
  code, beyond the trim's reach of about 13 mV (row trim_zero).
- **ZB too low at ss_cold under mismatch (headroom_zb, 0.034 V lowest of 30 samples).** With no
  light, YR sits at its 0 uA level, 0.75 V, about 85 mV under the level at the 50 uA average on
  which the plan centres it (R_th about 2 kOhm at res high); the Z buffer's VGS is 0.64 V at
  ss_cold, so ZB is about 0.10 V even with nominal devices. The standing current I_F - I_X - I_0
  is centred (-1.5 uA mean over the 30 samples) but spreads 10 uA sigma (I_F 8 %, I_X 6 %, from
  the small diodes that make the PQ and NQ lines): 34 mV sigma at Z. Candidates: a Z buffer
  without body effect, YR recentred, a smaller R_th, tighter bias lines; each is weighed against
  OUT's room at 100 uA (headroom_out, lowest 0.163 V). Figures from a scratch rerun of the 30
  headroom samples in hsa mode with the currents printed. Not fixed yet.
- **Input impedance at the slow corners: 126 ohm at ss_hot, 117 at ss_cold.** Met at tt and
  ff_cold. At ss_hot Zin is already 101 ohm at 1 kHz, falls to 38 ohm near 500 kHz and rises to
  126 ohm at 100 MHz (zin bench rerun in hsa mode with the curve printed). G's PMOS load MPL
  (L 0.5 um) sits at 0.24 V across, against a VDsat of 0.15 V, and its 74 uS of output
  conductance is most of G's load: the gain from X to G is about 3.3 at 1.6 kHz. Likely fix: a longer load
  or more room for it (a lower G through a wider MC), weighed against C_X and G's capacitance.
- **Start-up transient stalls at ss_hot, ss_cold and ff_cold.** From 0 V with uic, at about
  0.5 us of the 1 us ramp (VDD near 0.9 V, every device in weak inversion, the bias not started)
  every node chatters with steps near 1e-14 s; a run at ss_hot had not finished after 24 minutes. Tried
  without effect on a 0.8 to 1.5 us run: larger abstol and vntol, gmin 1e-10 and 1e-9, rshunt
  1e10 and 1e12, maxord 1, KLU, trtol 50 and 1000, and supply resistances of 1 mOhm and 2 Ohm;
  trapezoidal with an ideal supply passed the ramp but stalled later. At tt the same bench takes
  5 s. Cause, found by swapping the corner's parameters one at a time into the tt set: only
  sw_pw_dnw_cj, the junction capacitance of the isolated p-well to deep n-well diode (pw2dn, XDW
  on X), makes it stall, and at tt 20 % more diode area stalls too. The kit's pw2dn model has a
  series resistance of 900e-12 scaled by area, so ngspice puts an internal node behind about
  1e-11 ohm. A scratch copy of the model with that resistance at 0 (outside the project) passed
  the ramp in about 1 s at ss_cold and ff_cold. The junction is real and stays on the schematic;
  the product uses the kit's model as it is, so the row stays open. The same model slows every
  transient at the slow corners: 100 ns of the eye at ss_hot took 91 s with it and 3 s with the
  scratch copy, and the whole 1.25 us eye took 28 minutes at ss_hot against 2.5 at tt. Fix for
  the time-out: the eye runs 1 us (one whole PRBS7 period judged after YR's 600 ns).
