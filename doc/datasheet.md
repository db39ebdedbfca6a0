# Lynqor datasheet

Transimpedance front end for a 500 Mb/s optical receiver, SKY130, 1.8 V devices only.

Every figure here names the run that made it. "The sign-off run" is `signoff run
signoff/lynqor.toml` (the run that `make test` makes), of 2026-12-24, with lynqor_core simulated
from its drawn layout (Magic extraction, capacitance only) and the other five blocks as schematic
with estimated wire loads. The corners are those of the locked limits (signoff/lynqor.limits.toml):

| corner | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.71 V | 85 C | high, high |
| ss_cold | ss | 1.71 V | 0 C | high, high |
| ff_cold | ff | 1.89 V | 0 C | low, low |

## 1. The design in brief

The photodiode's current enters X, the low-impedance input of a mirror-less current-feedback
amplifier. An error amplifier (a cascoded N pair and a small folded P pair, summed at G, with RC
compensation at G) holds X at the reference Y through the follower MC, an nfet_01v8_lvt in its own
p-well. The photocurrent passes through MC into F and through the common-gate MZ into Z: a current
gain of 1 that no device ratio sets, with no current mirror in the signal path. R_Z (res_high_po,
about 2.45 kOhm) returns Z to YR, a divider decoupled on chip by 91 pF of MIM, and sets 68 dBOhm.
Quiet degenerated sources I_X, I_F and I_0 carry the standing currents; a constant-gm bias with a
start-up that lets go feeds every line, filtered at 25 kHz. Two source followers (nfet_01v8_lvt in
its own p-well, then pfet_01v8 in its own n-well) carry Z to OUT, which drives 100 fF. A 5-bit
offset-binary trim steers current into the error amplifier's fold node to null X - Y. The core is
drawn (layout/lynqor_core.tcl, Magic) and passes DRC and LVS (`signoff run
signoff/lynqor_core.toml`: SIGNOFF PASS).

## 2. Block diagram

```
 VPD (photodiode cathode)                                  lynqor_vref: Y divider + MIM,
   |  photodiode: i_pd 0..100 uA, 200 fF, 1 MOhm, 20 ohm      YR: R_th 0.45 kOhm, 91 pF MIM
   v                                                          Y (no signal)        YR (R_Z's return)
  IN = X --+-----------------------------------+   I_F (PQ)     |                     |
           |            lynqor_core (drawn)    |      |         |           R_Z 2.45 kOhm
   Y ----> [N pair]--TN--[MNC]--G--RC,CC       |      v         |                     |
           [P pair]--TN   ^ PMOS set on PL <-- MN1   F --[MZ]--> Z --------------------+
           ^                  G --> [MC in own p-well]          |
           +------- X ------- I_X sink (NQ) ---+        I_0 sink (NQ) +--> lynqor_zbuf --ZB--> lynqor_obuf --> OUT
   TRIM4..0 --> lynqor_trim --TN                              (nfet lvt SF, own p-well)  (pfet SF, own well)
   lynqor_bias (beta multiplier + start-up) --NB, PB, NQ, PQ, NC, PC (25 kHz filters)--> core and buffers
```

## 3. Pins

| pin | type | level | what it is |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | supply, 1.91 mA at tt (sign-off run, supply row) |
| VSS | ground | 0 V | ground, substrate |
| IN | analog input | 0.85 V at tt (X = Y = 0.47 VDD) | the photodiode's anode; the photocurrent flows into IN |
| OUT | analog output | 1.35 V at tt and 50 uA (model/params/tt.txt, vo_op) | O, rises with the photocurrent; rated into 100 fF |
| TRIM4..TRIM0 | static digital inputs | 0 or VDD | offset trim code; 10000 is zero, a higher code lowers X (section 6) |

Z, YR and the bias lines are internal: there is no pin to decouple or load.

## 4. Operating conditions

| condition | min | typical | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V |
| temperature | 0 | 27 | 85 | C |
| photocurrent into IN | 0 | 50 | 100 | uA |
| data rate (NRZ) | | 500 | | Mb/s |
| photodiode capacitance (rated, section 7.1) | | 200 | 400 | fF |
| photodiode series resistance | | 20 | | ohm |
| load at OUT | | 100 | | fF |

The bench photodiode of every row is 200 fF with a 1 MOhm shunt and 20 ohm in series, its cathode
on the supply.

## 5. Electrical characteristics

The table of every row, with min, typical and max over the corners, the netlist (lynqor_core
extracted, the rest schematic) and the run, is doc/electrical.md, written by doc/electrical.py
from the sign-off run's spec/values.csv and report.json (`python3 doc/electrical.py`). Its main
lines, from the same run:

| parameter | condition | min | typ (tt) | max | limit | unit |
|---|---|---|---|---|---|---|
| transimpedance to Z | 10 MHz, 50 uA | 66.57 (ff_cold) | 67.84 | 69.08 (ss_hot) | 67 to 69 at tt, 66 to 69.5 at every corner | dBOhm |
| bandwidth to O | -3 dB from 10 MHz, 0/50/100 uA | 350.9 (ss_hot, 0 uA) | 475 / 609 / 631 | 791.7 (ff_cold, 100 uA) | at least 250 (300 stretch, slow corners) | MHz |
| input impedance at X | largest, 1 kHz to 100 MHz | 38.0 (ff_cold) | 55.6 to 59.1 | 92.5 (ss_hot, 100 uA) | at most 100 | ohm |
| capacitance at Z | 100 MHz | 112.0 (ff_cold) | 117.7 | 129.5 (ss_hot) | at most 160 | fF |
| input noise current | 1 to 300 MHz, tt | | 144.2 | | at most 150 | nA rms |
| offset sigma X - Y | trim at zero code, 50 samples | | 1.53 | | at most 3 | mV |
| eye opening at O | PRBS7, 500 Mb/s, 0 to 100 uA | 92.2 (ff_cold) | 93.4 | 94.8 (ss_cold) | at least 70 | % |
| supply current | tt, photocurrent excluded | | 1.91 | | at most 2.5 | mA |
| follower loop phase margin | 0/50/100 uA | 47.5 (ff_cold) | 49.1 to 53.5 | 56.7 (ss_cold) | at least 45 | deg |
| model bandwidth agreement | 0/50/100 uA | 0.04 (ss_hot) | 1.6 / 5.2 / 4.6 | 6.56 (ss_cold, 50 uA) | at most 10 | % |
| X - Y at zero trim code | nominal devices | -5.45 (ss_cold) | +0.01 | +3.22 (ff_cold) | -1 to 1 (own row) | mV |
| start-up gain, release | 1 us ramp from 0 V | no figure (section 10) | | | 66 dBOhm, 1 % | |

Start-up, from the stand-in on the kit's noresistor junctions (`make startup-standin`, run by
`make test`): transimpedance after the ramp 68.96, 70.24, 69.86, 67.56 dBOhm and start-up device
current 2.2e-15, 1.6e-12, 2.2e-17, 5.1e-17 % of the reference branch at tt, ss_hot, ss_cold,
ff_cold.

## 6. Trim

TRIM4..TRIM0 take static 0 / VDD levels through the chip's wiring (the benches drive them through
10 kOhm). Code 10000 is the zero code; each step of the code moves X by one step, a higher code
lowering X. From the sign-off run (trim bench, nominal devices):

| corner | X at 10000 (mV from Y) | 00000 raises X by (mV) | 11111 lowers X by (mV) | mean step (mV) |
|---|---|---|---|---|
| tt | +0.01 | 13.85 | 13.11 | 0.870 |
| ss_hot | -3.22 | 15.63 | 14.86 | 0.984 |
| ss_cold | -5.45 | 15.52 | 14.91 | 0.981 |
| ff_cold | +3.22 | 12.47 | 11.77 | 0.782 |

X - Y at a code, to the step's accuracy: (X at 10000) - (code - 16) x (mean step), the code read
as a binary number (00000 = 0, 10000 = 16, 11111 = 31). With the offset sigma of 1.53 mV (tt) the
range of at least 11.8 mV each way covers more than 7 sigma at every corner. The zero code misses
its own 1 mV window away from tt (signoff/pending; doc/failures.md records four attempts): a
product trims at its operating point, so the corner shift of the zero code is taken up by the trim
search at test.

## 7. Application notes

### 7.1 Photodiode

The amplifier's input impedance rises with frequency (an inductance of 60 to 130 nH above a few
MHz, Zin = (R_in + s L_in) || R_P || 1/(s C_X), section 8), and the photodiode's capacitance
resonates with it: more capacitance lifts the bandwidth until the resonance starts to peak.
Bandwidth to O at 50 uA from the model (model/lynqor_ac.sv in Icarus on model/params/CORNER.txt
with C_PD set, 20 ohm series):

| photodiode capacitance | 100 fF | 200 fF | 300 fF | 400 fF |
|---|---|---|---|---|
| tt | 534 MHz | 577 MHz | 600 MHz | 607 MHz |
| ss_hot | 426 MHz | 454 MHz | 471 MHz | 477 MHz |

The model's equations, solved in the frequency domain (the function of tests/test_model.py),
give no peaking over the 10 MHz value up to 400 fF and 0.18 dB at tt with 600 fF. A photodiode of
100 fF still leaves 426 MHz at ss_hot. Keep the anode's wiring short: its capacitance adds to the
photodiode's, and its series resistance damps the resonance (20 ohm on every bench). The cathode
goes to a quiet supply; the benches tie it to VDD.

### 7.2 YR's decoupling

R_Z returns to YR, a divider with a Thevenin resistance R_th of 0.45 kOhm (0.38 to 0.54 kOhm
over the corners) decoupled on chip by 91 pF of MIM (C2 in lynqor_vref). The model bench reads
R_th = 454 ohm and C_YR = 92.4 pF at tt (model/params/tt.txt, r_th and c_yr): YR's corner
1/(2 pi R_th C_YR) lies at 3.8 MHz. Above it the signal current sees R_Z alone; below it R_Z +
R_th. YR has no pin and needs nothing outside; it settles in the first 600 ns after power-up,
which the eye bench skips.

### 7.3 Low-frequency gain

The transimpedance to Z is specified at 10 MHz. Below YR's corner it rises by R_th: at tt the
model bench's Z run gives R_Z + R_th = 3000 ohm at 1 kHz against R_Z = 2546 ohm at 100 MHz
(model/params/tt.txt), and with the conveyed share alpha = 0.946 the gain to Z is 69.06 dBOhm at
low frequency against 67.84 dBOhm at 10 MHz (+1.2 dB). A decision circuit behind OUT sees this as
a slow baseline shift with the pattern's density (time constant R_th C_YR, 42 ns at tt), which
the eye rows include; a DC-coupled slicer should take its threshold from a filtered OUT, not from
a fixed level. The DC level of OUT rises with the mean photocurrent (1.35 V at 50 uA at tt, 1.22
to 1.43 V over the corners).

## 8. Real-number model

model/lynqor.sv (SystemVerilog, Icarus 13: `iverilog -g2012`) models the front end from the
photocurrent at IN to OUT about one operating photocurrent (50 uA in the committed files). Its
header states its equations:

- photodiode: C_PD dva/dt = i_pd - I_OP + i_n - va/R_SH - (va - vx)/R_S
- X: C_X dvx/dt = (va - vx)/R_S - il - vx/R_P; loop branch L_IN dil/dt = vx - R_IN il, so that
  Zin = (R_IN + s L_IN) || R_P || 1/(s C_X)
- F pole: the conveyed current alpha (il + vx/R_P) through one pole at F_F
- Z pole: C_Z dvz/dt = if - (vz - vyr)/R_Z; YR: C_YR dvyr/dt = (vz - vyr)/R_Z - vyr/R_TH
- buffers' pole pair: A_B, F_B, Q_B
- input noise: a seeded Gaussian current of density IN_DENSITY, held over each step

The states advance by the exact solution over each step with the input held. Module parameters:
PARAMS (the file), STEP_PS (2), C_PD (200 fF), R_SH (1 MOhm), R_S (20 ohm), SEED, NOISE, VDD_ON
(1.5 V: below it OUT reads 0 V). Ports: `input real vdd, input real i_pd, output real v_out`. No
output is ever unknown: OUT is a real that starts at 0 V. The TRIM pins carry no signal and are
not modelled. Verilator is not used by the project.

Parameters, one file a corner, model/params/CORNER.txt, generated by benches/model.py at 50 uA
(`make model-params` copies them from the sign-off run):

| parameter | what | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| r_in | Zin at low frequency (ohm) | 2.56 | 4.89 | 4.34 | 1.72 |
| l_in | Zin's rise (nH) | 88.6 | 130.9 | 124.7 | 60.2 |
| r_p | 1/gm of MC (ohm) | 388 | 423 | 435 | 338 |
| c_x | capacitance at X (fF) | 325 | 362 | 327 | 311 |
| alpha | conveyed share | 0.946 | 0.949 | 0.942 | 0.945 |
| f_f | F's pole (MHz) | 652 | 544 | 591 | 786 |
| r_z | R_Z (ohm) | 2546 | 2946 | 2838 | 2171 |
| c_z | capacitance at Z (fF) | 117.7 | 129.5 | 119.2 | 112.0 |
| r_th, c_yr | YR (ohm, pF) | 454, 92.4 | 543, 101.6 | 506, 104.1 | 381, 82.3 |
| a_b, f_b, q_b | buffers (-, MHz, -) | 0.883, 1396, 0.77 | 0.886, 1127, 0.77 | 0.883, 1107, 0.75 | 0.879, 1775, 0.78 |
| in_density | input noise (pA/rtHz) | 8.34 | 9.11 | 7.73 | 8.29 |

Each parameter is read off a block run of the transistors at the same corner, never off the
response that it is compared with (benches/model.py gives the reading of each). The model bench
(`signoff run`, bench model) compares the model's bandwidth, measured by the model itself in
Icarus, with the transistors' at 0, 50 and 100 uA:

| corner | transistors (MHz) 0 / 50 / 100 uA | model (MHz) | error (%) | gain to Z, transistors / model (dBOhm) |
|---|---|---|---|---|
| tt | 475.4 / 608.5 / 631.4 | 467.9 / 576.9 / 602.2 | 1.57 / 5.20 / 4.63 | 67.84 / 67.83 |
| ss_hot | 350.9 / 478.7 / 407.0 | 350.7 / 453.8 / 418.8 | 0.04 / 5.19 / 2.90 | 69.08 / 69.05 |
| ss_cold | 402.3 / 539.4 / 547.0 | 386.5 / 504.0 / 522.3 | 3.93 / 6.56 / 4.52 | 68.68 / 68.67 |
| ff_cold | 610.9 / 751.2 / 791.6 | 594.3 / 708.1 / 747.2 | 2.72 / 5.73 / 5.62 | 66.57 / 66.56 |

With R_Z entered at half its length (tests/faults/rz_half.patch, on a patched copy: `signoff sim
signoff/lynqor.toml model --corner tt`), the transistors' gain falls to 62.995 dBOhm and the
model's follows to 62.989 dBOhm (r_z 1428 ohm), its bandwidth still within 7.8 %.

Long eye (`make -j4 model-eye`: model/lynqor_eye.sv, 10,160 bits of PRBS7 at 500 Mb/s, 0 to
100 uA with 100 ps edges, seed 1, step 5 ps; scripts/model_eye.py, 10,033 bits judged):

| corner | opening with noise (%) | opening (mV) | without noise (%) | noise at O (mV rms) | Q | bit-error estimate |
|---|---|---|---|---|---|---|
| tt | 92.95 | 202.5 | 93.82 | 0.433 | 236 | 10^-12088 |
| ss_hot | 94.08 | 237.4 | 95.21 | 0.490 | 245 | 10^-13003 |
| ss_cold | 94.17 | 226.7 | 94.92 | 0.418 | 274 | 10^-16269 |
| ff_cold | 91.35 | 170.0 | 92.52 | 0.402 | 214 | 10^-9935 |

The bit-error estimate is that of the front end's own input noise alone: below any figure that a
receiver's other noise sources leave, so read it as "no error from the front end's noise". The
model's eye without noise lies within 1.3 points of the transistors' at every corner (92.17,
93.38, 93.99, 94.82 % at ff_cold, tt, ss_hot, ss_cold in the sign-off run); what closes it is
mostly YR's baseline shift (section 7.3).

## 9. Measurement definitions

Each figure is printed by its bench as `name = number`; signoff judges each printed value.

- Transimpedance (tz, gain_dbohm): |v(Z) / i_pd| at 10 MHz from an AC run at 50 uA, the bench
  photodiode driven by an AC current, OUT loaded with 100 fF.
- Bandwidth (tz, bw_mhz): the first frequency above 10 MHz where |v(O) / i_pd| falls to its 10 MHz
  value over sqrt 2, at 0, 50 and 100 uA (an operating point at each).
- Input impedance (zin, zin_ohm): the largest |v(X) / i_test| from 1 kHz to 100 MHz, a test
  current into X, the photodiode reduced to its DC current (capacitance and shunt removed), at 0,
  50 and 100 uA.
- Capacitance at Z (zcap, cz_ff): Im(1 / Z_Z) / (2 pi 100 MHz), Z_Z the voltage at Z per unit test
  current into Z, the whole front end connected.
- Input noise (noise, in_rms_na): .noise at O referred to the photodiode's current source,
  integrated from 1 to 300 MHz (ngspice's inoise_total over a linear sweep in 1 MHz steps).
- Offset (offset, vos_mv): v(X) - v(Y) at the operating point, trim code 10000, one mismatch
  sample a run; the row takes the sigma of 50 fixed-seed samples.
- Supply (supply, idd_ma): the mean VDD current from 1.5 to 2 us of a transient at 50 uA, the
  photodiode fed from its own supply.
- Loops (loops, pm_deg): the follower loop broken at MC's gate with a series voltage and a shunt
  current probe (Middlebrook's two-injection method); 180 degrees plus the loop gain's phase
  where its magnitude falls through 1, at 0, 50 and 100 uA.
- Start-up (startup): a 1 us supply ramp from 0 V, a 10 uA step at 120 us; gain_dbohm is
  20 log10 of Z's step over 10 uA, release_pct the start-up device's current over the reference
  branch's just before the step.
- Trim (trim): v(X) - v(Y) at codes 00000, 10000 and 11111 on nominal devices; reach and the mean
  step per code from them.
- Headroom (headroom): ZB at 0 uA, VDD - F and VDD - OUT at 100 uA, 30 mismatch samples at
  ss_cold.
- Model (model, bw_error_pct): 100 |model bandwidth - transistor bandwidth| / transistor
  bandwidth at 0, 50 and 100 uA, both bandwidths defined as above; the model's from its response
  to sines in Icarus (model/lynqor_ac.sv: a raised-cosine start over 50 ns, 400 ns to settle,
  then a correlation with the sine and cosine over whole cycles; a grid of steps of 1.15 from
  50 MHz brackets the -3 dB point and ten halvings close it).
- Eye (eye, opening_pct; the model's long eye uses the same definition), with T the bit time
  (2000 ps) and h = T / 100:
  - Pattern: PRBS7 of benches/prbs7.py (x^7 + x^6 + 1, all-ones seed); bit k of the ideal NRZ
    pattern x(t) is bit k mod 127 and spans k T <= t < (k + 1) T.
  - Window: from t0 (600 ns for the transistors, 200 ns for the model) on, the largest whole
    number N >= 1 of pattern periods that the waveform holds, t0 <= t < t0 + 127 N T.
  - Latency d: the multiple of h in 0 <= d < 127 T that maximises the correlation over the
    window of v(t) - mean v with x(t - d) - mean x, with v linearly interpolated between the
    waveform's points and integrated exactly over each cell of a grid of step h from t0, x taken
    at the cell's middle. Positive polarity only: OUT rises with the photocurrent.
  - Sampling: at each phase p = i h, i = 0 .. 100, the sample of bit k is v(k T + d + p),
    linearly interpolated, for the 127 N consecutive bits whose samples fall in the window.
  - Opening(p) = min over the 1 bits - max over the 0 bits. The best phase is the first p with
    the largest opening.
  - Settled swing S: at the best phase, the sample of the last bit of the run of seven ones minus
    that of the last bit of the run of six zeros, averaged over the N periods.
  - opening_pct = 100 opening(best) / S: at most 100, negative for a closed eye. When S <= 0 (the
    waveform falls with the pattern at its best latency, as an inverted one does) the eye is
    closed and opening_pct = 100 opening / (peak-to-peak of v in the window), at or below 0.
  - Printed: opening_pct, swing_mv (S), phase_ps (best p), latency_ps (d).
  - The model's long eye adds (scripts/model_eye.py): noise_mv, the rms of the noisy output less
    the noiseless one at the noiseless eye's best phase over the judged bits; q, half the
    noiseless opening over noise_mv; ber_log10, log10 of the mean over the judged bits of
    0.5 erfc(d_k / (sigma sqrt 2)), d_k the distance of bit k's noiseless sample from the
    threshold halfway between the noiseless eye's lowest 1 and highest 0.

## 10. Open items

signoff/pending lists what is not met: the zero trim code away from tt (the project's own row,
four recorded attempts) and the two start-up rows, which signoff's start-up runs can't give a
figure for (a junction model of the combined set stalls the ramp; the stand-in above runs the
same bench on the kit's noresistor junctions). Both circuit faults (R_Z at half its length, the
start-up device's gate on VDD) and the layout fault (a common-centroid pair cross-wired) are
planted by the sign-off and caught.

## 11. Plots

From the sign-off run unless stated:

- doc/tz_corners.png: transimpedance to O against frequency at 50 uA, each corner.
- doc/zin.png: |Zin| against frequency at 0, 50 and 100 uA, each corner.
- doc/noise_density.png: input noise current density against frequency (tt, where the row is
  judged).
- doc/eye_worst.png: the transistors' eye at ff_cold, the corner with the lowest opening (92.2 %).
- doc/model_eye_ff_cold.png: the model's long eye with noise at ff_cold (`make -j4 model-eye`).
- doc/lynqor_core_layout.png: the drawn core (`make layout`).
