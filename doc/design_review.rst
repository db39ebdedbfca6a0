Design review
=============

The plan of Lynqor was reviewed before any design work (R1 to R10), a second reading of the plan
and the specification added T1 and T2, the first cut was reviewed on its netlists and runs (R11 to
R16), and the revised plan once more (R17 to R21). Each finding is kept with the change it made and
the row or recorded run that covers it. Figures come from the whole sign-off run
``signoff run signoff/lynqor.toml`` with the drawn core extracted (capacitance only) and the other
blocks as schematic, unless a line names ``make records`` (runs/records.toml, outside CI) or the
start-up stand-in ``make startup-standin``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - R_Z returned the photocurrent into Y, the follower's own reference, so Zin at X read the
       divider's R_th at low frequency.
     - blocks input_impedance
     - Two dividers in lynqor_vref: Y carries no signal current; YR (R_th 0.4 kOhm, 91 pF of
       cap_mim_m3_1) takes R_Z's return.
     - Bench zin from 1 kHz to 100 MHz at 0, 50 and 100 uA, row input_impedance: worst 92.5 ohm
       at ss_hot, 100 uA (limit 100).
   * - R2
     - Zin = 1 / (gm_MC (1 + T)) too high with MC at 100 uA and gm/ID 10 to 15.
     - blocks input_impedance
     - I_X 39 NQ units (about 340 uA at tt), MC nfet_01v8_lvt 60 / 0.15 um in weak inversion.
     - Row input_impedance at every corner, as R1.
   * - R3
     - At 100 uA MC carries I_X - 100 uA and at ss_cold the bias falls to 0.7 to 0.8 of nominal;
       a bench at 50 uA alone would not see the loss of margin.
     - likely fails loop_phase_margin
     - Currents sized for ss_cold; loops prints pm_deg at 0, 50 and 100 uA.
     - Row loop_phase_margin: least 47.5 degrees at ff_cold, 100 uA; I_MC at 100 uA 168 uA at
       ss_cold (``make records``, ea).
   * - R4
     - G sits a body-affected threshold above X: G's load loses its headroom at 1.71 V, 0 C.
     - likely fails zin, loops, offset at ss_cold
     - MC in an isolated p-well on deep n-well, body on X; Y at 0.47 VDD.
     - Crossing runs (``make records``): every specification row holds at ff, 85 C, 1.71 V and
       with each resistor corner against the process; the loop gain from X to G falls to 31 at
       ss, 85 C, res low (listed in the README).
   * - R5
     - One NB and one PB line cannot serve both quiet sources and headroom-limited ones.
     - blocks input_noise or headroom
     - NB, PB for tails, loads and buffer currents; NQ, PQ for the degenerated I_X, I_F, I_0.
     - Row input_noise: 144.2 nA at tt (limit 150).
   * - R6
     - A pfet_01v8_lvt pair sized for 1.5 mV sigma loads X with 350 fF and adds 100 nA of noise.
     - blocks input_noise
     - The N pair (28 um2 a side) carries most of Gm; the P pair stays 4 um2.
     - Row offset_sigma: 1.53 mV at tt (limit 3); the pairs alone 1.28 mV (``make records``).
   * - R7
     - C_Z aimed at 160 fF at tt grows past the limit at ss with cap high.
     - likely fails z_capacitance
     - No MIM at Z; MZ at W 192, M0 and the Z buffer's gate small.
     - Row z_capacitance: worst 129.5 fF at ss_hot (limit 160).
   * - R8
     - R_Z 2.5 kOhm leaves the gain 0.2 dB from the ceiling at ss_hot.
     - margin
     - R_Z of res_high_po, 1.41 x 10.15 um, one straight segment.
     - Rows transimpedance_tt (67.84 dBOhm) and transimpedance: 66.57 at ff_cold to 69.08 at
       ss_hot.
   * - R9
     - With uic the photodiode charges an unbiased X; a start-up left on still reads 68 dBOhm.
     - likely fails or misses startup
     - Photocurrent held at 0 until the supply and lines are up; row startup_release.
     - Rows startup and startup_release give no figure (tool row in signoff/pending); the
       stand-in meets both at every corner (68.96 dBOhm and 2.2e-15 % at tt). The planted
       start-up fault (tests/faults/startup_gate.patch, MSU's gate on VDD) is caught by the
       stand-in in ``signoff run signoff/lynqor.toml``'s faults: release_pct 17 to 23 %.
   * - R10
     - I_F - I_X falls below its floor at 3 sigma and on 1-to-0 edges, and MZ nearly turns off.
     - likely fails eye
     - Standing I_F - I_X taken off Z by I_0 (6.5 NQ units, about 55 uA at tt).
     - MZ's least current on the PRBS7's falling edges (``make records``, mz_floor): 57.3 uA at
       tt, 50.7 at ss_hot, 40.7 at ss_cold, 69.6 at ff_cold; row eye_opening, least 92.2 %.
   * - T1
     - Trim could not be bipolar: a half-scale sink on the side that does not reach G cancels
       nothing.
     - blocks trimming
     - Bits sink 1 uA units from TN; MS's current includes the 16-unit half scale.
     - Own rows trim_reach_high, trim_reach_low and trim_step met at every corner (reach 11.8 mV
       and more, step 0.78 to 0.98 mV).
   * - T2
     - At ss_cold an error in I_F - I_X - I_0 moves Z through R_Z and R_th and can push ZB or
       OUT out of their room.
     - likely fails eye under mismatch
     - R_th 0.4 kOhm, YR on a weak-inversion diode, Z buffer in its own p-well, standing current
       from matched degenerated replicas (sigma about 2 uA).
     - Own rows headroom_zb 0.147 V, headroom_out 0.195 V and headroom_f 0.320 V, lowest of 30
       samples at ss_cold (limits 0.12, 0.12 and 0.31 V).
   * - R11
     - The offset came from the bias lines: G balanced PB-line currents against NB-line
       currents, and the two small line diodes alone gave about 17 mV of sigma.
     - blocks offset_sigma
     - Every PMOS current at TN and G comes from the local diode MDL, fed by the Y half of the
       N pair; the trim units and tail come from NB, whose error then scales both sides.
     - Row offset_sigma 1.53 mV; bias lines alone 0.28 mV (``make records``, offset groups).
   * - R12
     - Gm 0.31 to 0.37 mS against about 90 uS at G: loop gain about 3, X followed VDD, Zin
       101 ohm at 1 kHz at ss_hot.
     - blocks input_impedance, trim_zero
     - MN2 cascoded by MNC; G's load 48 uA at L 1; Y at 0.47 VDD for the load's room;
       compensation at G (RC 2.3 kOhm with CC 5.5 x 5.5 um of MIM).
     - Gm 1.21 (ss_cold) to 1.81 mS (ff_cold), schematic; loop gain X to G at 100 kHz at least
       48.4 (ss_hot), extracted (``make records``); rows input_impedance and loop_phase_margin.
   * - R13
     - I_F left saturation at ss_cold with 100 uA: F at 1.514 V, about 20 uA lost from R_Z.
     - likely fails transimpedance and eye
     - PC from a diode at MZ's density, so F sits near VDD - 0.37 V at 100 uA; MZ W 192.
     - Own row headroom_f: VDD - F at 100 uA at least 0.320 V of 30 samples at ss_cold.
   * - R14
     - The noise budget left out the bias block and G's sources; 265 kHz line filters.
     - blocks input_noise
     - Lines filtered at 25 kHz; I_X and I_0 degenerated by 0.5 V, I_F by 0.2 V at tt.
     - Row input_noise 144.2 nA; the ten largest contributors recorded (``make records``,
       noise_parts, README).
   * - R15
     - zin and tz ran at 50 uA alone while MC's current moves with the photocurrent.
     - likely fails input_impedance, hides a bandwidth loss
     - zin and tz print at 0, 50 and 100 uA, each judged.
     - Rows input_impedance and bandwidth: worst bandwidth 351 MHz at ss_hot, 0 uA.
   * - R16
     - The start-up ramp stalled at three corners on the well junction's series resistance.
     - blocks startup and startup_release
     - The loop does not oscillate (runs on the kit's noresistor junction); no simulator option
       holds at every corner; the bench is bounded to 10000 points.
     - Tool rows in signoff/pending; ``make startup-standin`` (run by ``make test``) meets both
       rows at every corner.
   * - R17
     - At ss_cold, 100 uA, I_X sized at tt left MC 61 to 84 uA and Zin 111 to 212 ohm.
     - input_impedance, loop_phase_margin
     - I_X sized at ss_cold: MC keeps 168 uA at 100 uA there.
     - Row input_impedance at ss_cold: 88.7 ohm.
   * - R18
     - A gain of 40 cannot come from one load with 0.21 V across it.
     - trim_zero, the gain target
     - Cascode MNC and a source MS below it, so G's load carries 48 uA. MS is a plain copy on
       PL: a resistor in its source would break its ratio to MDL.
     - Loop gain X to G at least 48.4 at the sign-off corners; 31.0 at ss, 85 C, res low
       (crossing, listed). Own row trim_zero not met away from tt (-5.45 to +3.22 mV), four
       attempts in doc/failures.md, on signoff/pending.
   * - R19
     - Z spanned 0.53 V against a window of 0.37 to 0.48 V at ss_cold; ZB fell to 0.034 V.
     - headroom_zb, headroom_out, zin and tz at 0 and 100 uA
     - R_th 0.4 kOhm, YR following the Z buffer's VGS, Z buffer body on its source.
     - Own rows headroom_zb and headroom_out, as T2.
   * - R20
     - 0.3 V of degeneration for I_F at tt leaves its device 0.02 to 0.06 V at ss_cold.
     - headroom_f, transimpedance, eye
     - I_F's degeneration 0.2 V at tt; I_X and I_0 take 0.5 V.
     - Own row headroom_f, as R13; row input_noise.
   * - R21
     - Half of the N tail's current enters G with no mirror: the tails against their line diodes
       added 2.4 to 3.3 mV of sigma.
     - offset_sigma, input_noise margin
     - The local diode is fed by the Y half of the same tail, so a tail error reaches both sides;
       the P tail is a copy on PL.
     - Tails alone 0.21 mV of offset sigma (``make records``); MNT 23.4 nA of the noise at tt.

The two points taken into the plan without a fault number:

- The X loop's closed-loop poles and their peaking: the real-number model carries the loop through
  Zin = (R_in + s L_in) || R_P || 1/(s C_X) with the photodiode's capacitance, read off the zin run
  at each corner and photocurrent (benches/model.py); row model_bandwidth_agreement holds within
  6.56 % at every corner (``signoff run signoff/lynqor.toml``, bench model).
- The 25 kHz line filters' 30 us settling: the start-up bench steps the photocurrent at 120 us,
  after the lines and Z have settled, and checks Z before the step.
