Design review
=============

The plan of Lynqor was reviewed once before any design work, for ordinary operation, for limits
and mode changes, and for its budgets; a second reading of the plan and the specification added
cases T1 and T2. Each finding below is kept with the change it made and with the bench, row or
run that covers it. Figures are from ``signoff sim signoff/lynqor.toml BENCH --corner tt`` on the
schematic (the offset with ``--samples 50``); a run named for a corner that has not been made is
marked *open*.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - R_Z returned the photocurrent into Y, the follower's own reference: a test current at X
       moves Y through the divider, so Zin reads about 2 kOhm at 1 kHz.
     - blocks input_impedance
     - Two dividers in lynqor_vref: Y carries no signal current; YR (R_th 1.73 kOhm, 91 pF of
       cap_mim_m3_1) takes R_Z's return.
     - Bench zin sweeps from 1 kHz to 100 MHz, row input_impedance: 87.8 ohm at tt (limit 100).
       Every corner in CI.
   * - R2
     - Zin = 1 / (gm_MC (1 + T)) too high with MC at 100 uA and gm/ID 10 to 15.
     - blocks input_impedance
     - I_X about 250 uA, MC nfet_01v8_lvt 40 / 0.15 um at high gm/ID.
     - Bench zin, row input_impedance: 87.8 ohm at tt, 63.9 at ff_cold; missed at ss_hot (126)
       and ss_cold (117), on signoff/pending.
   * - R3
     - At 100 uA of photocurrent MC carries I_X - 100 uA; at ss_cold the constant-gm bias falls
       to 0.7 to 0.8 of nominal, the X pole drops and the margin with it. A bench at 50 uA alone
       would not see it.
     - likely fails loop_phase_margin
     - Currents sized for ss_cold; the loops bench breaks the loop at MC's gate and prints pm_deg
       at 0, 50 and 100 uA, each judged.
     - Bench loops, row loop_phase_margin: 58.6 to 67.2 degrees at tt over the three currents;
       55.1 at ss_cold, 59.7 at ff_cold, 62.7 at ss_hot at the least.
   * - R4
     - G sits a body-affected threshold above X: G's load loses its headroom at 1.71 V, 0 C.
     - likely fails zin, loops, offset at ss_cold
     - MC in an isolated p-well on deep n-well, body tied to X (junction diode pw2dn on X in the
       schematic); Y at 0.49 VDD.
     - Open: the crossing run at ss_cold, 1.71 V (every device saturated at 0 and 100 uA) is not
       made yet. Rows headroom_zb and headroom_out cover the buffers' part of it at ss_cold.
   * - R5
     - One NB and one PB line cannot serve both quiet sources (large overdrive) and
       headroom-limited ones (small VDsat).
     - blocks input_noise or headroom
     - Separate lines: NB, PB for tails, loads and buffer currents; NQ, PQ for I_X, I_F, I_0,
       each line filtered at about 270 kHz.
     - Bench noise, row input_noise: 224 nA at tt against 150, not met (on signoff/pending).
       Largest parts at tt: I_X (129 nA), I_F (95), I_0 (77), R_Z (66), the fold sink MSN (58).
   * - R6
     - A pfet_01v8_lvt pair sized for 1.5 mV sigma loads X with 350 fF and adds 100 nA of noise.
     - blocks input_noise
     - The NMOS pair carries most of the gm; the PMOS pair stays small.
     - Rows offset_sigma (50 samples), input_noise, input_impedance. Offset sigma 18.2 mV at tt
       against 3 mV, not met (on signoff/pending): the loads' and sinks' current mismatch over
       the amplifier's small Gm (about 0.37 mS) dominates.
   * - R7
     - C_Z aimed at 160 fF at tt grows past the limit at ss with cap high.
     - likely fails z_capacitance
     - No MIM at Z; MZ, the I_0 sink and the Z buffer's gate kept small.
     - Bench zcap, row z_capacitance: 46.1 fF at tt, 55.1 fF at ss_hot (limit 160).
   * - R8
     - R_Z 2.5 kOhm leaves the gain 0.2 dB from the ceiling at ss_hot.
     - margin
     - R_Z of res_high_po, 1.41 x 12 um, about 2.45 kOhm.
     - Bench tz, rows transimpedance_tt and transimpedance: 67.69 dBOhm at tt, 68.67 at ss_hot,
       66.49 at ff_cold.
   * - R9
     - With uic the photodiode charges an unbiased X; and a start-up left on still reads 68
       dBOhm, so a gain-only row passes it.
     - likely fails or misses startup
     - Photocurrent held at 0 until the supply is up; row startup_release on the start-up
       device's current.
     - Bench startup, rows startup (72.9 dBOhm at tt from a 10 uA step; it includes YR's
       R_th, as the step is read after YR settles) and startup_release (1e-15 % at tt). At
       ss_hot, ss_cold and ff_cold the supply-ramp transient stalls in ngspice and gives no
       figure (signoff/pending). The planted start-up fault is not built yet.
   * - R10
     - I_F - I_X of 10 to 30 uA falls below its floor at 3 sigma and on 1-to-0 edges, and MZ
       nearly turns off.
     - likely fails eye
     - Standing I_F - I_X, taken off Z by the quiet sink I_0: 64 uA at tt (311 - 247 uA, MZ's
       current with no light, from a scratch operating point in hsa mode).
     - Open at the corners: bench eye and loops at 100 uA run at every corner in CI; the
       figures are in signoff/pending where they miss.
   * - T1
     - Trim could not be bipolar: a fixed half-scale sink on the side that does not reach G
       cancels nothing, so code 10000 leaves X 11 to 16 mV off and every code moves X the same
       way; no bench used another code.
     - blocks trimming
     - The half-scale source is a PMOS (MH, L 0.5 um like the PB diode, W 7 um) into G,
       matched to the 16-unit sink of the top bit; units of 0.28 uA.
     - Bench trim at codes 00000, 10000 and 11111, rows trim_zero (-0.12 mV), trim_reach_high
       (12.6 mV), trim_reach_low (13.3 mV) and trim_step (0.84 mV, positive: a higher code
       lowers X), at tt. Reach and step hold at every corner; the zero code does not (-33.6 mV
       at ss_cold, +14.8 mV at ff_cold), on signoff/pending.
   * - T2
     - At ss_cold with high resistors Z has little room at the top: an error in
       I_F - I_X - I_0 flows through R_Z and R_th and can push OUT above what the O buffer's
       source allows; the eye uses nominal devices and no row looks at the levels.
     - likely fails eye under mismatch
     - Not yet. The run found the case at the other end: with no light YR falls about 85 mV
       under its 50 uA level and the Z buffer drops 0.64 V, so ZB is about 0.10 V with nominal
       devices; the standing current spreads 10 uA sigma from the bias lines' small diodes,
       34 mV at Z (doc/failures.md, Open).
     - Bench headroom, rows headroom_zb and headroom_out (30 mismatch samples at ss_cold):
       ZB at no photocurrent (lowest 0.034 V, not met, on signoff/pending) and VDD - OUT at
       100 uA (lowest 0.163 V, met), each at least 0.12 V.
