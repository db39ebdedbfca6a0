Design review
=============

The plan of Lynqor was reviewed before any design work (R1 to R10), a second reading of the plan
and the specification added T1 and T2, the first cut was reviewed on its netlists and runs (R11 to
R16), the revised plan once more (R17 to R21), the drawn core (R22 to R28), and the plan for the
drawn blocks and the macro (R29 to R33; R31 and R32 belong to the modes, not built yet). Each
finding is kept with the change it made and the row or recorded run that covers it. Figures come
from the whole sign-off run ``signoff run signoff/lynqor.toml`` of 2026-12-25 with every block
extracted (capacitance only) and the well junctions at their drawn sizes, unless a line names
``make records`` (runs/records.toml, outside CI) or a block's own configuration.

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
     - Two nodes in lynqor_vref: Y carries no signal current; YR takes R_Z's return (first a
       divider, R_th 0.4 kOhm on 91 pF; an active return since R22).
     - Bench zin from 1 kHz to 100 MHz at 0, 50 and 100 uA, row input_impedance: worst 86.7 ohm
       at ss_hot, 0 uA (limit 100).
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
     - Row loop_phase_margin: least 48.0 degrees at ff_cold; I_MC at 100 uA 183 uA at
       ss_cold (``make records``, ea).
   * - R4
     - G sits a body-affected threshold above X: G's load loses its headroom at 1.71 V, 0 C.
     - likely fails zin, loops, offset at ss_cold
     - MC in an isolated p-well on deep n-well, body on X; Y at 0.47 VDD.
     - Crossing runs (``make records``): every specification row holds at ff, 85 C, 1.71 V and
       with each resistor corner against the process; the loop gain from X to G falls to 26.7
       at ss, 85 C, res low (listed in the README).
   * - R5
     - One NB and one PB line cannot serve both quiet sources and headroom-limited ones.
     - blocks input_noise or headroom
     - NB, PB for tails, loads and buffer currents; NQ, PQ for the degenerated I_X, I_F, I_0.
     - Row input_noise: 142.9 nA at tt (limit 150).
   * - R6
     - A pfet_01v8_lvt pair sized for 1.5 mV sigma loads X with 350 fF and adds 100 nA of noise.
     - blocks input_noise
     - The N pair (28 um2 a side) carries most of Gm; the P pair stays 4 um2.
     - Row offset_sigma: 1.37 mV at tt (limit 3); the pairs alone 1.56 mV (``make records``).
   * - R7
     - C_Z aimed at 160 fF at tt grows past the limit at ss with cap high.
     - likely fails z_capacitance
     - No MIM at Z; MZ at W 192, M0 and the Z buffer's gate small.
     - Row z_capacitance: worst 125.9 fF at ss_hot (limit 160).
   * - R8
     - R_Z 2.5 kOhm leaves the gain 0.2 dB from the ceiling at ss_hot.
     - margin
     - R_Z of res_high_po, one straight segment, 1.41 x 10.42 um since R22 took R_th's shelf
       out of the gain.
     - Rows transimpedance_tt (67.68 to 67.89 dBOhm) and transimpedance: 66.32 at ff_cold to
       69.21 at ss_hot, read at 100 kHz.
   * - R9
     - With uic the photodiode charges an unbiased X; a start-up left on still reads 68 dBOhm.
     - likely fails or misses startup
     - Photocurrent held at 0 until the supply and lines are up; row startup_release.
     - Rows startup and startup_release at every corner (66.44 dBOhm at least, ff_cold; release
       4.8e-6 % at most). The planted start-up fault (tests/faults/startup_gate.patch, MSU's
       gate on VDD in the bias's table, schematic and layout) is caught by startup_release in
       ``signoff run signoff/lynqor.toml``'s faults: 16.9 to 23.0 %.
   * - R10
     - I_F - I_X falls below its floor at 3 sigma and on 1-to-0 edges, and MZ nearly turns off.
     - likely fails eye
     - Standing I_F - I_X taken off Z by I_0 (6.5 NQ units wide; its current about 22 % above
       theirs since R29 set Z's true level).
     - MZ's least current on the PRBS7's falling edges (``make records``, mz_floor): 58.2 uA at
       tt, 52.1 at ss_hot, 42.5 at ss_cold, 70.1 at ff_cold; row eye_opening, least 99.86 %.
   * - T1
     - Trim could not be bipolar: a half-scale sink on the side that does not reach G cancels
       nothing.
     - blocks trimming
     - Bits sink 1 uA units from TN; MS's current includes the 16-unit half scale.
     - Own rows trim_reach_high, trim_reach_low and trim_step met at every corner (reach 11.96
       mV and more, step 0.80 to 0.96 mV).
   * - T2
     - At ss_cold an error in I_F - I_X - I_0 moves Z through R_Z and R_th and can push ZB or
       OUT out of their room.
     - likely fails eye under mismatch
     - R_th 0.4 kOhm, YR on a weak-inversion diode, Z buffer in its own p-well, standing current
       from matched degenerated replicas (sigma about 2 uA).
     - Own rows headroom_zb 0.130 V, headroom_out 0.318 V and headroom_f 0.349 V, lowest of 30
       samples at ss_cold and at ss_hot (limits 0.12, 0.12 and 0.31 V).
   * - R11
     - The offset came from the bias lines: G balanced PB-line currents against NB-line
       currents, and the two small line diodes alone gave about 17 mV of sigma.
     - blocks offset_sigma
     - Every PMOS current at TN and G comes from the local diode MDL, fed by the Y half of the
       N pair; the trim units and tail come from NB, whose error then scales both sides.
     - Row offset_sigma 1.37 mV; bias lines alone 0.04 mV (``make records``, offset groups).
   * - R12
     - Gm 0.31 to 0.37 mS against about 90 uS at G: loop gain about 3, X followed VDD, Zin
       101 ohm at 1 kHz at ss_hot.
     - blocks input_impedance, trim_zero
     - MN2 cascoded by MNC; G's load 48 uA at L 1; Y at 0.47 VDD for the load's room;
       compensation at G (RC 2.3 kOhm with CC 5.5 x 5.5 um of MIM).
     - Gm 1.35 (ss_cold) to 1.90 mS (ff_cold), schematic; loop gain X to G at 100 kHz at least
       44.0 (ss_hot), extracted (``make records``); rows input_impedance and loop_phase_margin.
   * - R13
     - I_F left saturation at ss_cold with 100 uA: F at 1.514 V, about 20 uA lost from R_Z.
     - likely fails transimpedance and eye
     - PC from a diode at MZ's density, so F sits near VDD - 0.37 V at 100 uA; MZ W 192.
     - Own row headroom_f: VDD - F at 100 uA at least 0.349 V of 30 samples at ss_cold.
   * - R14
     - The noise budget left out the bias block and G's sources; 265 kHz line filters.
     - blocks input_noise
     - Lines filtered at 25 kHz; I_X and I_0 degenerated by 0.5 V, I_F by 0.2 V at tt.
     - Row input_noise 142.9 nA; the largest contributors recorded (``make records``,
       noise_parts; datasheet, section 7.6).
   * - R15
     - zin and tz ran at 50 uA alone while MC's current moves with the photocurrent.
     - likely fails input_impedance, hides a bandwidth loss
     - zin and tz print at 0, 50 and 100 uA, each judged.
     - Rows input_impedance and bandwidth: worst bandwidth 345.1 MHz at ss_hot, 0 uA (342.5 MHz on the whole extracted macro, ``signoff run signoff/lynqor_macro.toml``).
   * - R16
     - The start-up ramp stalled at three corners on the well junction's series resistance.
     - blocks startup and startup_release
     - The loop does not oscillate (runs on the kit's noresistor junction); the cause was the
       combined set's junction, whose series resistance (about 1e-11 ohm) ngspice can't resolve.
       Every junction now stands outside the cells on the kit's noresistor model (R29), and the
       ramp carries them as capacitors of their zero-bias value; the bench stays bounded to
       10000 points.
     - Rows startup and startup_release at every corner in ``signoff run signoff/lynqor.toml``;
       the 'tool:' rows and the noresistor stand-in script are gone.
   * - R17
     - At ss_cold, 100 uA, I_X sized at tt left MC 61 to 84 uA and Zin 111 to 212 ohm.
     - input_impedance, loop_phase_margin
     - I_X sized at ss_cold: MC keeps 183 uA at 100 uA there.
     - Row input_impedance at ss_cold: 82.0 ohm.
   * - R18
     - A gain of 40 cannot come from one load with 0.21 V across it.
     - trim_zero, the gain target
     - Cascode MNC and a source MS below it, so G's load carries 48 uA. MS is a plain copy on
       PL: a resistor in its source would break its ratio to MDL.
     - Loop gain X to G at least 44.0 at the sign-off corners; 26.7 at ss, 85 C, res low
       (crossing, listed). Own row trim_zero met at every corner since R25 (-0.45 to +0.30 mV).
   * - R19
     - Z spanned 0.53 V against a window of 0.37 to 0.48 V at ss_cold; ZB fell to 0.034 V.
     - headroom_zb, headroom_out, zin and tz at 0 and 100 uA
     - YR following the Z buffer's VGS (first R_th 0.4 kOhm; an active return since R22), Z
       buffer body on its source.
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
     - Tails alone 0.13 mV of offset sigma (``make records``); MNT 27.9 nA of the noise at tt.
   * - R22
     - YR's passive return (R_th about 0.4 kOhm behind 91 pF, a corner near 4 MHz) was a shelf in
       the gain: 70.14 dBOhm at 100 kHz at ss_hot (limit 69.5), 68.96 at tt (limit 69), 245 MHz
       against the 100 kHz gain at ss_hot, while tz read the gain at 10 MHz and passed.
     - blocks transimpedance and bandwidth
     - tz reads the gain at 100 kHz and the bandwidth against it (the lock); own row flatness from
       1 kHz to 10 MHz; YR an active return in lynqor_vref (regulated common gate M1, follower
       MSF, shunt M2, on 91 pF with RS 10 ohm), its own bench yr; the 0.5 mA of dividers gone;
       R_Z recentred at L 10.42.
     - Rows transimpedance (66.42 to 69.26 dBOhm), bandwidth (345.1 MHz at ss_hot), own rows
       flatness (0.048 dB at most), yr_impedance (23.7 ohm at ss_hot with YR's wire, limit 25; I1 raised to
       170 uA once I_0 rose) and yr_noise (47.1 uV, limit 61) at every corner and photocurrent;
       supply_current 1.72 mA; startup rows met.
   * - R23
     - MC's isolated p-well junction at X (the kit's pw2dn, 38 fF at tt) was missing from the
       extraction, which carries only the well's 11.6 fF overlap.
     - blocks bandwidth at ss_hot
     - spice/lynqor_wells.spice carries the junction at the drawn area and perimeter in every
       simulated netlist, once; the layout script writes the area and perimeter it drew; the
       long transients take a capacitor of its ss_hot value (47.8 fF), as for the Z buffer's
       junction (34.2 fF at its drawn size), doc/failures.md.
     - tests/test_wells.py (netlist against build/layout/mc_well.txt, one include a deck, the
       Z buffer's junction counted once); rows tz, zin and loops at every corner.
   * - R24
     - F - Z at ss_hot and 100 uA only 37 mV over MZ's VDsat, and the Z buffer's sink 19 to 60 mV
       over its own; the headroom rows ran at ss_cold only.
     - likely fails transimpedance and eye at ss_hot under mismatch
     - Headroom bench prints F - Z beside ZB, VDD - F and VDD - OUT; own rows at ss_cold and
       ss_hot; with R_th gone Z no longer moves by R_th's drop.
     - Own rows headroom_zb 0.130 V, headroom_f 0.349 V, headroom_mz 0.169 V (limit 0.15) and
       headroom_out 0.318 V, lowest of 30 samples at ss_cold and ss_hot; with the junctions'
       true operating point (R29) I_0 rose by about 22 % (R0 at L 26.8) to keep F - Z.
   * - R25
     - The zero trim code moved -5.45 to +3.22 mV: G's load ML against its diode MDL at another
       drain voltage, and a half-scale of another unit device than the tail it is compared with.
     - own row trim_zero
     - MDL and MS cascoded on Y (MDC, MSC), MN1's drain held at TN's level by MHC, the half-scale
       (MH0 to MH3) and the trim units from MNT's finger.
     - Own row trim_zero: -0.45 to +0.30 mV at the four corners; trim reach and step met.
   * - R26
     - A 1 mA burst of 50 bits closed the eye and took 34 bits to recover at tt.
     - no row; a receiver front end states its overload
     - An overload bench of its own (benches/overload.sp, overload.py), figures in the datasheet
       until the low-gain mode, which is not built yet.
     - ``make records``, overload: eye open up to 300 uA at tt and 200 uA at ss_cold, recovery
       within 10 % 5 and 7 bits after 1 mA (datasheet, section 7.5).
   * - R27
     - 1 mV on VDD reached O with no figure in the datasheet.
     - no row
     - A supply-rejection bench of its own (benches/psrr.sp).
     - ``make records``, psrr: 117.6, 120.3 and 447 uV at O at 1, 10 and 300 MHz at tt, 53.8 to
       224 nA referred to the input (datasheet, section 7.4).
   * - R28
     - PC, MZ's gate line, had 1 pF only; the noise breakdown was not in the datasheet.
     - margin of input_noise
     - Every bias line filtered at 25 kHz or lower, PC included (RFPC 1 MOhm with 6 MIM units).
     - Row input_noise 142.9 nA at tt; noise_parts in the datasheet, section 7.6 (``make
       records``).

   * - R29
     - The plan let DW and D1 leave the schematics since the layout would carry them, but Magic
       extracts no well junction: on extracted blocks the junctions at X, ZB, YR and OUT would
       vanish (X's alone moved the ss_hot bandwidth from 351 to 319 MHz, R23).
     - blocks the headline row on the macro; the long transients lose their stand-ins
     - Every isolated well's junction stays out of the drawn cells and the schematics, in
       spice/lynqor_wells.spice at the area and perimeter that its block's script prints (MC
       96.35 um2, ZB 70.45, YR 322.58, OUT's n-well 209.85), once in the top and in
       benches/blocks.inc, on the kit's noresistor models tied to the corner's junction
       parameters; the long transients carry capacitor stand-ins (benches/wells_cap.inc), the
       start-up ramp its own at zero bias (benches/wells_cap0.inc).
     - tests/test_wells.py (each junction's area and perimeter against what the scripts print,
       one instance each, none in a schematic, one set in every deck with the top); every row
       of ``signoff run signoff/lynqor.toml`` with every block extracted. On the macro, signoff's
       ``extracted`` key refuses a netlist with devices that the layout lacks, so the headline
       row's bench (benches/macro_tz.py) adds the four junctions to Magic's flat netlist of the
       whole macro on its own names of IN, ZB, YR and OUT (tests/test_macro_tz.py), and row
       macro_bandwidth of ``signoff run signoff/lynqor_macro.toml`` is judged at every corner
       with them.
   * - R30
     - The quiet sources' references sit in the bias block and MX, MF in the core; the
       half-scale (core) and the trim units (trim cell) could share no centroid or ground tap;
       YR's wire from R_Z to the return lies outside its loop.
     - headroom_zb, trim_zero and yr_impedance on the drawn macro
     - The half-scale MH0 to MH3 moved into lynqor_trim (HD a port of the core and the trim):
       the units and the half-scale are one array of nine strips, each bit's and the
       half-scale's fingers mirrored about the array's centre, on one VSS strap and one tap. On
       the macro (layout/lynqor.tcl) VDD and VSS are metal-5 bands across every block with via
       arrays down to each block's ring or trunk; the script prints each strap's and tap's
       resistance from Magic's sheet resistance and the kit's contact resistance, and
       spice/lynqor.spice carries them between the blocks' supply pins (tests/test_straps.py).
       YR's wire, from R_Z's head through via arrays over R_Z's body, one metal-5 bar and the
       arrays on the return's M1 and M2 strap, is 1.021 ohm, in the top's SPICE as r_yr.
     - trim_zero at every corner (``signoff run signoff/lynqor.toml``) and trim_block_step
       (``signoff run signoff/lynqor_trim.toml``); with the straps and YR's wire in the top,
       every row of ``signoff run signoff/lynqor.toml`` (headroom_zb, trim_zero,
       yr_impedance and flatness among them) and the own row strap_drop, the largest spread of
       the blocks' VDD or VSS pins at 0 and 100 uA (bench straps, at most 0.5 mV).
   * - R33
     - The core routes on metal 3 and 4, the MIM's layers; the bias's four 10 pF filters were
       50 um squares, beyond the kit's 30 um.
     - the macro can't be drawn as planned
     - CFNB, CFPB, CFNQ and CFPQ re-entered as six 30 um units each (10.8 pF, 23 kHz with 640
       kOhm); in the bias and vref blocks every MIM array keeps metal 3 and 4 to itself, joined
       only at its edges. The macro puts the vref (turned upside down) and the bias in a lower
       row of their own, the core at the IN edge with the Z buffer, the O buffer and the trim
       beside it above the vref; its wires run north-south on metal 5 and east-west on metal 4
       in the channel between the rows and over the blocks without MIM, so none crosses an
       array on metal 3 or 4.
     - DRC and LVS of ``signoff run signoff/lynqor_bias.toml`` and
       ``signoff run signoff/lynqor_vref.toml``, and of the whole macro in
       ``signoff run signoff/lynqor_macro.toml`` (KLayout's deck and Magic's full rules); each
       estimated wire load of the top at least the macro's extraction of its net (``make
       wireloads``, the datasheet's section 12).

The two points taken into the plan without a fault number:

- The X loop's closed-loop poles and their peaking: the real-number model carries the loop through
  Zin = (R_in + s L_in) || R_P || 1/(s C_X) with the photodiode's capacitance, read off the zin run
  at each corner and photocurrent (benches/model.py); row model_bandwidth_agreement holds within
  4.17 % at every corner (``signoff run signoff/lynqor.toml``, bench model).
- The 25 kHz line filters' 30 us settling: the start-up bench steps the photocurrent at 120 us,
  after the lines and Z have settled, and checks Z before the step.
