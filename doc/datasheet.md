# Lynqor datasheet

Transimpedance front end for a 500 Mb/s optical receiver, SKY130, 1.8 V devices only.

Every figure here names the run that made it. "The sign-off run" is `signoff run
signoff/lynqor.toml` (the run that `make test` makes), of 2026-12-25, with every block simulated
from its drawn layout (Magic extraction, capacitance only), the well junctions at their drawn sizes,
and the top carrying the macro's strap and YR-wire resistances and estimated wire loads between the
blocks (each at least the macro's extraction of its net). "The macro's run" is `signoff run
signoff/lynqor_macro.toml` of the same day: the headline bandwidth on the whole extracted macro. The corners are those of the locked limits (signoff/lynqor.limits.toml):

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
about 2.5 kOhm) returns Z to YR and sets 68 dBOhm. YR is an active return: a regulated common gate
senses YR and a shunt sinks R_Z's current, on 91 pF of MIM with 10 ohm in series, so that YR's
impedance at R_Z's end, YR's 1.02 ohm wire included, stays at most 23.7 ohm from 1 kHz to 300 MHz and the gain is flat from 1 kHz on. Quiet
degenerated sources I_X, I_F and I_0 carry the standing currents; a constant-gm bias with a
start-up that lets go feeds every line, filtered at 25 kHz or lower. Two source followers
(nfet_01v8_lvt in its own p-well, then pfet_01v8 in its own n-well) carry Z to OUT, which drives
100 fF. A 5-bit offset-binary trim steers current into the error amplifier's fold node to null
X - Y; its zero code holds within 1 mV at every corner. Every block is drawn (layout/, Magic) and
passes DRC and LVS alone (`signoff run signoff/lynqor_CELL.toml`, SIGNOFF PASS each), and the
macro that places them (layout/lynqor.tcl, 782.8 x 329.3 um, 257,776 um2) passes DRC, LVS and its
LEF with the headline bandwidth, 342.5 MHz at ss_hot, on its whole extraction (the macro's run,
SIGNOFF PASS; section 12); the six blocks take 195,346 um2, most of it the bias's and the return's
MIM.

## 2. Block diagram

```
 VPD (photodiode cathode)                                  lynqor_vref: Y divider + MIM; YR an active
   |  photodiode: i_pd 0..100 uA, 200 fF, 1 MOhm, 20 ohm      return (M1, MSF, M2) on 91 pF + 10 ohm
   v                                                          Y (no signal)        YR (R_Z's return)
  IN = X --+-----------------------------------+   I_F (PQ)     |                     |
           |            lynqor_core (drawn)    |      |         |           R_Z 2.5 kOhm
   Y ----> [N pair]--TN--[MNC]--G--RC,CC       |      v         |                     |
           [P pair]--TN   ^ PMOS set on PL <-- MN1   F --[MZ]--> Z --------------------+
           ^                  G --> [MC in own p-well]          |
           +------- X ------- I_X sink (NQ) ---+        I_0 sink (NQ) +--> lynqor_zbuf --ZB--> lynqor_obuf --> OUT
   TRIM4..0 --> lynqor_trim --TN                              (nfet lvt SF, own p-well)  (pfet SF, own well)
   lynqor_bias (beta multiplier + start-up) --NB, PB, NQ, PQ, NC, PC (25 kHz filters)--> core, vref, buffers
```

## 3. Pins

| pin | type | level | what it is |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | supply, 1.72 mA at tt (sign-off run, supply row) |
| VSS | ground | 0 V | ground, substrate |
| IN | analog input | 0.85 V at tt (X = Y = 0.47 VDD) | the photodiode's anode; the photocurrent flows into IN |
| OUT | analog output | 1.24 V at tt and 50 uA (model/params/tt.txt, vo_op) | O, rises with the photocurrent; rated into 100 fF |
| TRIM4..TRIM0 | static digital inputs | 0 or VDD | offset trim code; 10000 is zero, a higher code lowers X (section 6) |

Z, YR and the bias lines are internal: there is no pin to decouple or load. On the macro
(section 12.1) IN and VDD are on the west edge, OUT, TRIM4..0 and VSS on the north edge.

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

The table of every row, with min, typical and max over the corners, the netlist (every block
extracted) and the run, is doc/electrical.md, written by doc/electrical.py from the sign-off run's
spec/values.csv and report.json (`python3 doc/electrical.py`). Its main lines, from the same run:

| parameter | condition | min | typ (tt) | max | limit | unit |
|---|---|---|---|---|---|---|
| transimpedance to Z | 100 kHz, 0/50/100 uA | 66.42 (ff_cold) | 67.77 / 67.95 / 67.96 | 69.26 (ss_hot) | 67 to 69 at tt, 66 to 69.5 at every corner | dBOhm |
| flatness of the gain to Z | 1 kHz to 10 MHz against 100 kHz | 0.022 (ss_cold) | 0.030 to 0.040 | 0.048 (ss_hot) | at most 0.3 (own row) | dB |
| bandwidth to O, whole extracted macro | -3 dB from 100 kHz, 0/50/100 uA (the macro's run) | 342.5 (ss_hot, 0 uA) | 479 / 597 / 626 | 778.7 (ff_cold, 100 uA) | at least 250 | MHz |
| bandwidth to O, blocks extracted, top estimated | -3 dB from 100 kHz, 0/50/100 uA | 345.1 (ss_hot, 0 uA) | 483 / 600 / 629 | 781.9 (ff_cold, 100 uA) | at least 250 (300 stretch, slow corners) | MHz |
| input impedance at X | largest, 1 kHz to 100 MHz | 37.5 (ff_cold) | 54.0 to 57.7 | 86.7 (ss_hot) | at most 100 | ohm |
| capacitance at Z | 100 MHz | 103.7 (ff_cold) | 111.8 | 126.0 (ss_hot) | at most 160 | fF |
| input noise current | 1 to 300 MHz, tt | | 142.9 | | at most 150 | nA rms |
| offset sigma X - Y | trim at zero code, 50 samples | | 1.37 | | at most 3 | mV |
| eye opening at O | PRBS7, 500 Mb/s, 0 to 100 uA | 99.86 (ss_hot) | 99.97 | 99.99 (ss_cold) | at least 70 | % |
| supply current | tt, photocurrent excluded | | 1.72 | | at most 2.5 | mA |
| follower loop phase margin | 0/50/100 uA | 48.0 (ff_cold) | 49.4 to 53.6 | 57.3 (ss_cold) | at least 45 | deg |
| YR's impedance at R_Z's end | largest, 1 kHz to 300 MHz, 0/50/100 uA | 15.7 (ff_cold) | 17.8 to 20.7 | 23.7 (ss_hot) | at most 25 (own row) | ohm |
| noise at YR | 1 to 300 MHz, 50 uA, tt | | 47.1 | | at most 61 (own row) | uV rms |
| model bandwidth agreement | 0/50/100 uA | 0.23 (ff_cold, 100 uA) | 1.31 / 1.52 / 0.45 | 4.17 (ss_hot, 50 uA) | at most 10 | % |
| X - Y at zero trim code | nominal devices | -0.44 (ss_hot) | -0.04 | +0.31 (ss_cold) | -1 to 1 (own row) | mV |
| start-up: gain after the ramp | 1 us ramp from 0 V, then 10 uA | 66.44 (ff_cold) | 67.80 | 68.89 (ss_hot) | at least 66 | dBOhm |
| start-up device's current after the ramp | share of the reference branch | 1.3e-6 (ss_cold) | 4.4e-6 | 4.7e-6 (ff_cold) | at most 1 | % |
| supply straps' spread | largest difference of two blocks' VDD or VSS pins, 0 and 100 uA | 0.149 (ss_cold) | 0.205 | 0.241 (ff_cold, VDD) | at most 0.5 (own row) | mV |

Start-up: the supply ramps from 0 V in 1 us, the photocurrent steps to 10 uA at 120 us, after the
25 kHz line filters have settled. The well junctions sit on the ramp as capacitors of their
zero-bias value at ss_hot (benches/wells_cap0.inc), and the start-up device's current is read by
KCL at nbi on copies of MREF and M4 that sit on the drawn circuit's node voltages and on the bias
block's own supply pins.

## 6. Trim

TRIM4..TRIM0 take static 0 / VDD levels through the chip's wiring (the benches drive them through
10 kOhm). Code 10000 is the zero code; each step of the code moves X by one step, a higher code
lowering X. From the sign-off run (trim bench, nominal devices):

| corner | X at 10000 (mV from Y) | 00000 raises X by (mV) | 11111 lowers X by (mV) | mean step (mV) |
|---|---|---|---|---|
| tt | -0.04 | 13.80 | 12.88 | 0.861 |
| ss_hot | -0.45 | 15.31 | 14.33 | 0.956 |
| ss_cold | +0.30 | 12.81 | 11.92 | 0.798 |
| ff_cold | +0.27 | 13.32 | 12.42 | 0.830 |

X - Y at a code, to the step's accuracy: (X at 10000) - (code - 16) x (mean step), the code read
as a binary number (00000 = 0, 10000 = 16, 11111 = 31). The zero code holds because the
half-scale and every unit are built from the tail's unit device (MNT's finger, L 0.5 um) at a
matched drain voltage, and G's load diode sees the load's own drain voltage through a cascode.
With the offset sigma of 1.37 mV (tt) the range of at least 11.92 mV each way covers more than
8.6 sigma at every corner. The half-scale and the units are one common-centroid array in
lynqor_trim on one ground tap (section 12). At the record crossings (runs/records.toml, `make
records`) the zero code reads -0.78 to +1.68 mV (ff, 85 C, 1.71 V with high resistors the
largest); a product trims at its operating point.

## 7. Application notes

### 7.1 Photodiode

The amplifier's input impedance rises with frequency (an inductance of 56 to 119 nH above a few
MHz, Zin = (R_in + s L_in) || R_P || 1/(s C_X), section 8), and the photodiode's capacitance
resonates with it: more capacitance lifts the bandwidth until the resonance starts to peak.
Bandwidth to O at 50 uA from the model (model/lynqor_ac.sv in Icarus on model/params/CORNER.txt
with C_PD set, 20 ohm series, read against 100 kHz: `iverilog -g2012 -s lynqor_ac
-Plynqor_ac.PARAMS=\"model/params/CORNER.txt\" -Plynqor_ac.C_PD=... -Plynqor_ac.F_REF=100000
model/lynqor.sv model/lynqor_ac.sv`, then vvp):

| photodiode capacitance | 100 fF | 200 fF | 300 fF | 400 fF |
|---|---|---|---|---|
| tt | 584 MHz | 622 MHz | 640 MHz | 642 MHz |
| ss_hot | 457 MHz | 483 MHz | 496 MHz | 500 MHz |

A photodiode of 100 fF still leaves 457 MHz at ss_hot. Keep the anode's wiring short: its
capacitance adds to the photodiode's, and its series resistance damps the resonance (20 ohm on
every bench). The cathode goes to a quiet supply; the benches tie it to VDD.

### 7.2 YR, R_Z's return

R_Z returns to YR, an active return inside lynqor_vref: M1 (nfet_01v8_lvt, W 180, in its own
p-well with the body on YR) holds YR at its level as a regulated common gate, the follower MSF
drives the shunt M2, which sinks R_Z's 0 to 100 uA beside the loop's own 170 uA, and C2 (91 pF of
cap_mim_m3_1 with RS, 10 ohm, in series) takes over above the loop's reach; RS damps the loop's
inductive rise against C2, so no resonance stands above 25 ohm. The largest |Z(YR)| from 1 kHz to
300 MHz, at R_Z's end with YR's 1.02 ohm wire, is 20.7 ohm at tt and 23.7 ohm at ss_hot, against 25 ohm (own row
yr_impedance, sign-off run; doc/yr_impedance.png). YR's level comes from a 1/27 copy of the first
divider with a weak-inversion diode, so it falls with temperature as Z's window does, and M1's
replica MR sets M1's gate from it; its noise at YR is 47.1 uV rms from 1 to 300 MHz at tt (own row
yr_noise, limit 61), which reaches Z in full. YR has no pin and needs nothing outside; its loop
settles within 50 ns (doc/failures.md, the eye bench).

### 7.3 Low-frequency gain

The gain to Z is flat from 1 kHz: it departs from its 100 kHz value by at most 0.050 dB up to
10 MHz at every corner and photocurrent (own row flatness, sign-off run), and YR's 9.7 to 12.3 ohm
at 50 uA (model/params, r_yr) adds under 0.05 dB to R_Z's 2.2 to 3.0 kOhm. A decision circuit behind
OUT sees no baseline shift with the pattern's density. The DC level of OUT rises with the mean
photocurrent (1.24 V at 50 uA at tt, 1.11 to 1.31 V over the corners, model/params vo_op); a
DC-coupled slicer should take its threshold from a filtered OUT, not from a fixed level.

### 7.4 Supply rejection

1 mV on VDD alone (the photodiode's own supply and the trim drives quiet, the photocurrent at its
50 uA average) gives at O, and referred to the input through the front end's own gain at the same
frequency (`make records`: psrr at tt and ss_cold, every block drawn; benches/psrr.sp):

| corner | 1 MHz | 10 MHz | 300 MHz |
|---|---|---|---|
| tt, at O | 117.0 uV | 119.6 uV | 449 uV |
| tt, at the input | 53.5 nA | 54.7 nA | 223 nA |
| ss_cold, at O | 113.5 uV | 116.8 uV | 440 uV |
| ss_cold, at the input | 46.4 nA | 47.8 nA | 198 nA |

These figures come from the blocks, each extracted alone, under the top's estimated wire loads.
That top puts each bias line's capacitance on its own rail and leaves out the lines' coupling to
the other rail in the drawn macro (the NMOS lines' to VDD, the PMOS lines' to VSS), so the macro's
rejection is worse than the table at every frequency given.

Supply noise of 1 mV rms near 300 MHz thus equals about 198 to 223 nA at the input on the blocks,
and more on the macro, above the front end's own 143 nA from 1 to 300 MHz: VDD wants its own
quiet supply, decoupled on the package. The output is single-ended; a differential output from a
replica front end is left to the next product.

### 7.5 Overload

A 50-bit burst of 200 uA to 1 mA inside the 0 to 100 uA PRBS7 stream (bits 32 to 81; `make
records`: overload at tt and ss_cold, every block drawn; benches/overload.sp and benches/overload.py):

| corner | largest burst whose eye stays open | eye in the burst at 200 / 300 / 500 / 1000 uA (mV) | bits to return within 10 % after 1 mA |
|---|---|---|---|
| tt | 300 uA | 429 / 562 / -42 / -33 | 5 bits (10 ns) |
| ss_cold | 200 uA | 463 / -134 / -23 / -6 | 7 bits (14 ns) |

At ss_cold and 300 uA MC cuts off as X falls and O sticks; above that O sits at its upper limit
through the burst. The stream's eye returns within 10 % of its swing 5 to 7 bits after a 1 mA
burst (doc/overload_tt.png, doc/overload_ss_cold.png). These are figures, not rows, until the
low-gain mode.

### 7.6 Noise by device

The input noise row reads 142.9 nA rms from 1 to 300 MHz at tt (sign-off run, every block drawn).
The record deck benches/noise_parts.sp (schematic blocks, decade sweep from 1 to 282 MHz, 134.1 nA;
`make records`) splits it by device, input-referred:

| device | nA rms | cumulative share of the noise power |
|---|---|---|
| RF1..RF4, I_F's degeneration | 72.0 | 28.8 % |
| RX1, RX2, I_X's degeneration | 48.7 | 42.0 % |
| RZ, R_Z | 43.5 | 52.5 % |
| MF, I_F | 34.8 | 59.3 % |
| MX, I_X | 33.3 | 65.4 % |
| MN2, the N pair's X side | 29.2 | 70.2 % |
| MNT, the N tail | 28.1 | 74.5 % |
| ML, G's load | 25.2 | 78.1 % |
| R0, I_0's degeneration | 23.5 | 81.1 % |
| MN1, the N pair's Y side | 21.2 | 83.6 % |
| M1 and M2 of the Z buffer | 20.2, 19.2 | 87.9 % |
| MS, the fold's source | 18.6 | 89.9 % |
| M1 of YR's return | 16.7 | 91.4 % |

The three quiet sources and R_Z set the floor, as planned; every bias line sits behind a filter at
25 kHz or lower (PC included) and none of the bias block's devices is among the largest.

## 8. Real-number model

model/lynqor.sv (SystemVerilog, Icarus 13: `iverilog -g2012`) models the front end from the
photocurrent at IN to OUT about one operating photocurrent (50 uA in the committed files). Its
header states its equations:

- photodiode: C_PD dva/dt = i_pd - I_OP + i_n - va/R_SH - (va - vx)/R_S
- X: C_X dvx/dt = (va - vx)/R_S - il - vx/R_P; loop branch L_IN dil/dt = vx - R_IN il, so that
  Zin = (R_IN + s L_IN) || R_P || 1/(s C_X)
- F pole: the conveyed current alpha (il + vx/R_P) through one pole at F_F
- Z pole: C_Z dvz/dt = if - vz/(R_Z + R_YR), R_YR the active return's resistance at YR
- buffers' pole pair: A_B, F_B, Q_B
- input noise: a seeded Gaussian current of density IN_DENSITY, held over each step

The states advance by the exact solution over each step with the input held. Module parameters:
PARAMS (the file), STEP_PS (2), C_PD (200 fF), R_SH (1 MOhm), R_S (20 ohm), SEED, NOISE, VDD_ON
(1.5 V: below it OUT reads 0 V). Ports: `input real vdd, input real i_pd, output real v_out`. No
output is ever unknown: OUT is a real that starts at 0 V. The TRIM pins carry no signal and are
not modelled. Verilator is not used by the project.

Parameters, one file a corner, model/params/CORNER.txt, generated by benches/model.py at 50 uA
(`make model-params` copies them from the sign-off run). r_yr is the real part of Z(YR) at
10 MHz, read with a test current into YR; r_z is 1/Re Y_Z at 100 MHz less YR's real part there:

| parameter | what | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| r_in | Zin at low frequency (ohm) | 2.90 | 5.61 | 5.09 | 1.98 |
| l_in | Zin's rise (nH) | 84.8 | 123.9 | 115.9 | 58.3 |
| r_p | 1/gm of MC (ohm) | 355 | 388 | 409 | 303 |
| c_x | capacitance at X (fF) | 376 | 429 | 378 | 358 |
| alpha | conveyed share | 0.952 | 0.955 | 0.949 | 0.951 |
| f_f | F's pole (MHz) | 680 | 569 | 624 | 809 |
| r_z | R_Z (ohm) | 2611 | 3021 | 2914 | 2225 |
| c_z | capacitance at Z (fF) | 111.9 | 126.0 | 114.7 | 103.8 |
| r_yr | YR's return (ohm) | 11.31 | 13.61 | 12.54 | 11.00 |
| a_b, f_b, q_b | buffers (-, MHz, -) | 0.875, 1702, 0.69 | 0.878, 1351, 0.68 | 0.880, 1333, 0.67 | 0.866, 2190, 0.70 |
| in_density | input noise (pA/rtHz) | 8.26 | 9.20 | 7.63 | 8.12 |

Each parameter is read off a block run of the transistors at the same corner, never off the
response that it is compared with (benches/model.py gives the reading of each). The model bench
(`signoff run`, bench model) compares the model's bandwidth, measured by the model itself in
Icarus, with the transistors' at 0, 50 and 100 uA, both against their response at 100 kHz:

| corner | transistors (MHz) 0 / 50 / 100 uA | model (MHz) | error (%) | gain to Z at 50 uA, transistors / model (dBOhm) |
|---|---|---|---|---|
| tt | 482.4 / 599.9 / 628.8 | 476.1 / 590.8 / 626.0 | 1.31 / 1.52 / 0.45 | 67.95 / 67.94 |
| ss_hot | 344.9 / 476.6 / 463.7 | 343.2 / 456.7 / 455.6 | 0.50 / 4.17 / 1.73 | 69.26 / 69.24 |
| ss_cold | 401.5 / 527.7 / 549.4 | 393.7 / 516.3 / 546.8 | 1.95 / 2.16 / 0.46 | 68.88 / 68.87 |
| ff_cold | 631.5 / 744.8 / 781.7 | 619.2 / 735.0 / 779.9 | 1.96 / 1.31 / 0.23 | 66.55 / 66.55 |

Long eye (`make -j4 model-eye`: model/lynqor_eye.sv, 10,160 bits of PRBS7 at 500 Mb/s, 0 to
100 uA with 100 ps edges, seed 1, step 5 ps; scripts/model_eye.py, 10,033 bits judged):

| corner | opening with the model's noise (%) | opening (mV) | without noise (%) | model's noise at O (mV rms) | model's Q | model's bit-error estimate |
|---|---|---|---|---|---|---|
| tt | 98.65 | 215.5 | 100.00 | 0.438 | 249 | 10^-13497 |
| ss_hot | 98.65 | 251.1 | 100.00 | 0.506 | 251 | 10^-13727 |
| ss_cold | 98.83 | 241.4 | 100.00 | 0.423 | 289 | 10^-18114 |
| ff_cold | 98.50 | 181.4 | 100.00 | 0.406 | 227 | 10^-11175 |

The model's input noise is white, at the input-noise row's 1 to 300 MHz density (in_density), so
its noise at O, Q and bit-error estimate leave out the rise of the front end's input noise above
300 MHz and understate the front end's noise at O. The model's eye without noise lies within 0.2
points of the transistors' at every corner (99.98, 99.97, 99.86, 99.99 % at ff_cold, tt, ss_hot,
ss_cold in the sign-off run); the transistors' eye at ss_hot is the lower.

## 9. Measurement definitions

Each figure is printed by its bench as `name = number`; signoff judges each printed value.

- Transimpedance (tz, gain_dbohm): |v(Z) / i_pd| at 100 kHz from an AC run from 1 kHz (40
  points a decade) at 0, 50 and 100 uA (an operating point at each), the bench photodiode driven
  by an AC current, OUT loaded with 100 fF.
- Bandwidth (tz, bw_mhz): the first frequency above 100 kHz where |v(O) / i_pd| falls to its
  100 kHz value over sqrt 2, at 0, 50 and 100 uA.
- Flatness (tz, flatness_db; own row): the largest departure of |v(Z) / i_pd| from its 100 kHz
  value between 1 kHz and 10 MHz, in dB, at 0, 50 and 100 uA.
- YR's impedance (yr, zyr_ohm; own row): the largest |v(YR) / i_test| from 1 kHz to 300 MHz, a
  test current into YR with the whole front end connected, at 0, 50 and 100 uA; yr_noise_uv: the
  noise voltage at YR integrated from 1 to 300 MHz at 50 uA (linear sweep in 1 MHz steps).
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
- Headroom (headroom; own rows): ZB at 0 uA, VDD - F, F - Z and VDD - OUT at 100 uA, 30 mismatch
  samples at ss_cold and at ss_hot; each sample is judged.
- Supply rejection (psrr; record): 1 mV AC on VDD alone, the photodiode at 50 uA on its own
  supply: |v(O)| at 1, 10 and 300 MHz, and that over the front end's own |v(O) / i_pd| at the same
  frequency, the current at the input that would give the same output.
- Overload (overload; record): the 0 to 100 uA PRBS7 stream with bits 32 to 81 at 0 to I, I = 200,
  300, 500 and 1000 uA, 10 ps steps from the stream's 50 uA operating point; the stream's phase
  and settled levels from bits 8 to 29; the burst's eye over its bits but the first two, open when
  the best opening in a bit around that phase is above zero; burst_open_ua the largest I up to
  which every listed one stays open; recovery_bits the bits from the burst's end to the last that
  lies more than 10 % of the swing from its settled level after the 1 mA burst (benches/overload.py
  gives the whole definition).
- Model (model, bw_error_pct): 100 |model bandwidth - transistor bandwidth| / transistor
  bandwidth at 0, 50 and 100 uA, both bandwidths defined as above; the model's from its response
  to sines in Icarus (model/lynqor_ac.sv: a raised-cosine start over 50 ns, 400 ns to settle,
  then a correlation with the sine and cosine over whole cycles; a grid of steps of 1.15 from
  50 MHz brackets the -3 dB point and ten halvings close it).
- Eye (eye, opening_pct; the model's long eye uses the same definition), with T the bit time
  (2000 ps) and h = T / 100:
  - Pattern: PRBS7 of benches/prbs7.py (x^7 + x^6 + 1, all-ones seed); bit k of the ideal NRZ
    pattern x(t) is bit k mod 127 and spans k T <= t < (k + 1) T.
  - Window: from t0 (150 ns for the transistors, whose run ends at 420 ns; 200 ns for the model) on, the largest whole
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

signoff/pending lists what is not built yet: the low-gain mode. Every row of the sign-off run
and of the macro's run is met, and each block's own configuration ends in SIGNOFF PASS. The three planted faults are caught: R_Z at half its length (transimpedance_tt), the
start-up device's gate on VDD (startup_release) and a common-centroid pair cross-wired in the
core's layout (LVS).

## 11. Plots

From the sign-off run unless stated:

- doc/tz_corners.png: transimpedance to O against frequency from 1 kHz at 50 uA, each corner, the
  -3 dB point against the 100 kHz value marked.
- doc/yr_impedance.png: |Z(YR)| against frequency at 0, 50 and 100 uA, each corner, with the own
  row's 25 ohm.
- doc/zin.png: |Zin| against frequency at 0, 50 and 100 uA, each corner.
- doc/noise_density.png: input noise current density against frequency (tt, where the row is
  judged).
- doc/eye_worst.png: the transistors' eye at ss_hot, the corner with the lowest opening (99.86 %);
  doc/eye_tt.png the eye at tt (scripts/eye_plot.py on the same run's waveform).
- doc/overload_tt.png, doc/overload_ss_cold.png: O through the 300 uA and 1 mA bursts (`make
  records`, then `make overload-plots`).
- doc/model_eye_ff_cold.png: the model's long eye with noise at ff_cold, its lowest opening (`make
  -j4 model-eye`).
- doc/lynqor_bias_layout.png, lynqor_vref_layout.png, lynqor_core_layout.png,
  lynqor_trim_layout.png, lynqor_zbuf_layout.png, lynqor_obuf_layout.png: the drawn blocks, and
  doc/lynqor_layout.png the macro (`make layout-png`; section 12).

## 12. Layout

Every block is drawn by one short Magic Tcl script over a shared helper file
(layout/lynqor_lib.tcl: device placement by centre, straps, vias, pins, tap rings, res_high_po
segments, MIM arrays, the isolated p-well) and signed off alone by its own configuration
(DRC in KLayout and Magic, LVS in Netgen, one row on the block with its extracted capacitance at
the four corners). The macro places them as one block (section 12.1).

| block | script | area (bounding box) | its own row, worst of the four corners | sign-off |
|---|---|---|---|---|
| lynqor_bias | layout/lynqor_bias.tcl | 88,618 um2 (289.6 x 306.1 um) | one NB unit's current 7.72 uA at ss_cold (7.5 to 12.5) | signoff/lynqor_bias.toml, SIGNOFF PASS |
| lynqor_vref | layout/lynqor_vref.tcl | 92,775 um2 (433.8 x 213.9 um) | the return's impedance alone 21.27 ohm at ss_hot (at most 25) | signoff/lynqor_vref.toml, SIGNOFF PASS |
| lynqor_core | layout/lynqor_core.tcl | 7,606.8 um2 (84.7 x 89.8 um) | transimpedance at tt 67.92 dBOhm (67 to 69), the other blocks as schematic | signoff/lynqor_core.toml, SIGNOFF PASS, with the planted cross-wired pair caught by LVS |
| lynqor_trim | layout/lynqor_trim.tcl | 4,240.3 um2 (49.8 x 85.1 um) | step of the current into TN 1.043 uA at ss_cold (1 to 2) | signoff/lynqor_trim.toml, SIGNOFF PASS |
| lynqor_zbuf | layout/lynqor_zbuf.tcl | 418.95 um2 (20.1 x 20.9 um) | Z to ZB 2149 MHz at ss_hot (at least 1500) | signoff/lynqor_zbuf.toml, SIGNOFF PASS |
| lynqor_obuf | layout/lynqor_obuf.tcl | 1,687.9 um2 (42.5 x 39.7 um) | Z to OUT through both buffers 1757 MHz at ss_cold (at least 1500) | signoff/lynqor_obuf.toml, SIGNOFF PASS |

The matched groups: the core's N and P pairs in ABBA with end-finger dummies and its PMOS set
interdigitated (row D); the bias's devices on nbi (MREF, M2, MSD, MB3, MC4) and on n2 (M3, M4,
MB1, MQ1, MC1) each in one interdigitated strip with end-finger dummies; the vref's NB copies
(MRC, MBR, MBD) in ABCCBA and MPRD with MPR in ABBA pairs; the trim's units and half-scale in one
array of nine strips (one a series position), every bit's and the half-scale's fingers mirrored
about the array's centre, on one VSS strap. The MIM arrays (36 units in the bias, 58 in the vref)
keep metal 3 and 4 to themselves. Magic extracts no well junction; each isolated well's area and
perimeter, as the scripts print them, stand in spice/lynqor_wells.spice:

| well | node, to | area | perimeter | at ss_hot, at its node's bias |
|---|---|---|---|---|
| MC's p-well (core) | X, deep n-well on VDD | 96.35 um2 | 39.38 um | 47.8 fF |
| M1's p-well (Z buffer) | ZB, deep n-well on VDD | 70.45 um2 | 33.68 um | 34.2 fF |
| M1 and MR's p-well (vref) | YR, deep n-well on VDD | 322.58 um2 | 84.12 um | 142.8 fF |
| M1's n-well (O buffer) | OUT, substrate | 209.85 um2 | 62.38 um | 45.4 fF |

Magic's extraction also gives every well 120 aF/um2 to what lies under it, so each well's
capacitance is counted twice in part (about 25 fF at OUT), on the side of more capacitance. The
pictures: doc/lynqor_bias_layout.png, lynqor_vref_layout.png, lynqor_core_layout.png,
lynqor_trim_layout.png, lynqor_zbuf_layout.png and lynqor_obuf_layout.png (`make layout-png`).
The block areas and rows are from `signoff run signoff/lynqor_CELL.toml`, 2026-12-25.

### 12.1 The macro

layout/lynqor.tcl, one short script over the same helper file, places the six blocks as subcells
and writes build/layout/lynqor.gds and lynqor.lef (CLASS BLOCK, SIZE 782.8 BY 329.3: 257,776 um2;
the blocks' bounding boxes take 195,346 um2). `signoff run signoff/lynqor_macro.toml` (2026-12-25)
ends in SIGNOFF PASS: DRC clean (KLayout's deck and Magic's full rules), LVS matched against the
top's blocks (build/netlist/lynqor.spice, scripts/lvsnet.py), the LEF's pins on their own metal
at the edge with the rest of each metal an obstruction, and the headline row: 342.5 MHz at
ss_hot, 0 uA, on the whole extracted macro with the well junctions (section 5).

Floorplan (x east, y north; doc/lynqor_layout.png):

```
        x 0     x 30                            x 270   x 300                 x 492         x 781
 y 329  +------------------------------------------------------------------------------------+
        |  VSS band (m5, y 311..329; VSS pin on the north edge, OUT, TRIM4..0 beside it)     |
 VDD -> |  VDD band (m5, y 291..309)                     |      |                            |
 IN  -> |   core | Z buffer | O buffer | VDD join | trim  | VSS  |                            |
        |  upper row, y 237..327                         | join |        bias                |
 y 237  |---- channel, y 216..237: the bias lines on m4 --+------+        (line heads at      |
        |   vref, upside down (Y, YR, NB at its top left) over its MIM field    y 107, MIM  |
        |   VSS band (m5, y 172..203) and VDD band (m5, y 120..168) over vref     field      |
        |   and bias; the bias lines west on m5 at y 85..101, up the west strip   above)     |
 y 0    +------------------------------------------------------------------------------------+
```

The core sits at the IN edge: X 48 um from the pin on metal 4, Z 39 um on metal 4 to the Z buffer,
ZB 42 um to the O buffer, G joined to GC inside the core on metal 4. The blocks with MIM arrays
(bias, vref) are a field of their own under and beside the signal row; metal 5 runs north-south
and over the arrays, metal 4 east-west in the channel and over the blocks without MIM, so no wire
crosses an array on metal 3 or 4. The six bias lines leave the bias's line heads on metal 5 west
under the field's bands, rise in the west strip and run the channel on metal 4 to each block.

Pins (build/layout/lynqor.lef):

| pin | metal | edge | at (um) |
|---|---|---|---|
| IN | met4 | west | y 271.755 to 272.255 |
| OUT | met3 | north | x 162.36 to 162.86 |
| TRIM0 to TRIM4 | met4 | north | x 261.245 to 261.645, then every 1.6 um to 267.645 to 268.045 |
| VDD | met5 | west | y 291.0 to 309.0 |
| VSS | met5 | north | x 113.085 to 268.815 |

Supply straps. VDD and VSS are metal-5 bands across every block: in the upper row VDD 18 um and
VSS 18.3 um wide over the core, the buffers and the trim; in the lower row VDD 48 um and VSS
31 um wide over the vref and the bias, each fed by one join (28 and 26 um wide). Each block's tap is
a via array along its ring or supply trunk (metal 1 or 3 up to metal 5); the Z and O buffers' VSS
reach the band on metal-4 straps under the VDD band. The script prints every strap's and tap's
resistance from Magic's sheet resistance (metal 5 0.029, metal 4 0.047 ohm/sq) and the kit's
contact resistance (via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut); spice/lynqor.spice
carries them (tests/test_straps.py): bands 0.03 to 0.25 ohm a piece, taps 0.003 (the vref's
eight VSS lines) to 0.57 ohm (the Z buffer's VDD). At the full operating point the blocks' VDD
pins spread by at most 0.241 mV and their VSS pins by 0.141 mV (row strap_drop, ff_cold, limit
0.5 mV; the sign-off run): each mV between the bias and the core would move I_F by about 1.4 uA
(review R30).

YR's wire, from R_Z's lower head to the return's M1 and M2: the head's li-to-m1 contacts and
via arrays over R_Z's body up to a metal-4 plate in the core (0.76 ohm), one metal-5 bar 8 um
wide (0.16 ohm) and via arrays on the return's m2 strap (0.07 ohm): 1.021 ohm, under the 2 ohm
that review R30 allows, in the top as r_yr; row yr_impedance, taken at R_Z's end with it, is
23.7 ohm at worst (limit 25) and flatness 0.048 dB.

Wire loads: each estimate that stays in the top's SPICE against the macro's extraction of the same
net, its top wiring being the macro's capacitance on the net less its blocks' own (`make
wireloads`, scripts/wireloads.py; every capacitor on the net, coupling included):

| net | estimate | fF | macro fF | blocks fF | top wiring fF | |
|---|---|---:|---:|---:|---:|---|
| IN | cw_in | 10.0 | 69.6 | 63.8 | 5.8 | ok |
| Z | cw_z | 4.0 | 29.3 | 25.6 | 3.7 | ok |
| ZB | cw_zb | 5.0 | 53.0 | 48.4 | 4.7 | ok |
| OUT | cw_out | 10.0 | 110.1 | 100.6 | 9.5 | ok |
| G | cw_g | 10.0 | 64.5 | 55.0 | 9.5 | ok |
| Y | cw_y | 20.0 | 278.2 | 261.8 | 16.4 | ok |
| YRV | cw_yr | 15.0 | 142.7 | 128.8 | 13.9 | ok |
| TN | cw_tn | 45.0 | 81.1 | 37.0 | 44.0 | ok |
| HD | cw_hd | 45.0 | 95.9 | 52.7 | 43.2 | ok |
| NB | cw_line | 370.0 | 1186.3 | 822.0 | 364.3 | ok |
| PB | cw_line | 370.0 | 843.1 | 624.5 | 218.7 | ok |
| NQ | cw_line | 370.0 | 875.4 | 514.1 | 361.3 | ok |
| PQ | cw_line | 370.0 | 863.2 | 628.2 | 235.0 | ok |
| NC | cw_line | 370.0 | 889.5 | 527.8 | 361.7 | ok |
| PC | cw_line | 370.0 | 846.1 | 617.9 | 228.2 | ok |

The bias lines' estimate (cw_line, 370 fF on each of the six) was 20 fF and TN's 2 fF before the
floorplan set their lengths (doc/failures.md); every row was re-run with these.
