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
- **Eye bench: Z's level with no light depends on the time step.** With a constant 0 uA, Z a few
  ns into a transient read 0.646, 0.654, 0.639 and 0.674 V at steps of 2, 5, 10 and 20 ps
  (trapezoidal), against 0.667 V from the operating point; Gear at 2 and 5 ps kept 0.667, but
  the whole eye under Gear at 5 ps ran over 20 CPU minutes. At tt the eye reads 88.0 % (199 mV)
  at 5 ps and 88.9 % (228 mV) at 10 ps, both trapezoidal: the opening agrees within a point, the
  settled swing does not. Kept: trapezoidal at 5 ps (the lower opening, 15 minutes a corner).
  Not fixed: the swing figure is uncertain by about 15 %.

## Open

Failures seen and not fixed yet; each row stands in signoff/pending with its figure.

- **Input noise 224 nA rms at tt against 150.** The quiet current sources I_X (123 nA), I_F (90),
  I_0 (73) and the fold sink MSN (51) give most of it: long devices at moderate overdrive still
  have too much gm for their current. Likely fix: resistor degeneration of I_X and I_0, where X
  and Z leave room, and a lower-gm I_F.
- **Offset sigma 18.2 mV at tt against 3.** Without a mirror, G balances independent currents
  (the PMOS load, the NMOS pair's half-tail, the fold); their mismatch over the amplifier's small
  transconductance (about 0.37 mS) dominates. The same structure gives a systematic offset that
  follows the NB to PB ratio over corners: -33.6 mV at ss_cold, +14.8 mV at ff_cold at the zero
  code, beyond the trim's reach of about 13 mV (row trim_zero).
- **ZB too low at ss_cold under mismatch (headroom_zb, 0.034 V lowest of 30 samples).** With no
  light, I_F - I_X - I_0 is -30 uA on average at ss_cold (-27 uA at tt: 313 - 275 - 65 uA), so Z
  sits 0.10 V under YR and YR itself falls; the spread of the standing current is about 10 uA
  (I_F 7 %, I_X 5 % sigma, from the small diodes that make the NQ and PQ lines), 33 mV at Z.
  When ZB nears 0.1 V the Z buffer's sink leaves saturation, which adds to the spread. Centring
  the standing current alone would lift OUT at 100 uA by about as much, and headroom_out has
  only about 40 mV to give: the level plan at 1.71 V leaves little room for the 0.29 V that R_Z
  swings plus the O buffer's pfet_01v8 threshold. Not fixed yet.
- **Input impedance at the slow corners: 126 ohm at ss_hot, 117 at ss_cold.** The follower loop's
  gain at 100 MHz falls with the bias currents there; met at tt and ff_cold.
- **Start-up transient stalls at ss_hot, ss_cold and ff_cold.** From 0 V with uic, at about
  0.5 us of the 1 us ramp (VDD near 0.9 V, every device in weak inversion, the bias not started)
  every node chatters with steps near 1e-14 s; a run at ss_hot had not finished after 24 minutes. Tried
  without effect on a 0.8 to 1.5 us run: larger abstol and vntol, gmin 1e-10 and 1e-9, rshunt
  1e10 and 1e12, maxord 1, KLU, and supply resistances of 1 mOhm and 2 Ohm; trapezoidal with an
  ideal supply passed the ramp but stalled later. At tt the same bench takes 5 s.
