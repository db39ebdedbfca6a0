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
