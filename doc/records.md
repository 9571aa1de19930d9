# Records kept outside CI

These runs are too long or too special for CI and are kept as make targets. Each section names its
command, the netlist it ran on and when. "Before" is the first cut (commit 93a9bde), run with the
same script in a worktree of that commit; "after" is this design. The crossings are in
[crossings.md](crossings.md).

## Untrimmed Vref spread by device group

`make mc-breakdown` (scripts/mc_breakdown.tcl) runs the mc bench over 30 mismatch samples at tt,
27 °C, code 128, on the schematic, once with every device's mismatch and once for each group
alone. The other devices get `mult = 1e12` in a copy of the netlists, which in the kit's
subcircuits divides only their mismatch terms. Figures are σ/mean of Vref.

| group | devices | before | after |
|---|---|---|---|
| all devices | | 1.046 % | 0.319 % |
| CTAT copies | master, I_C and K_C copies, cascodes, source resistors | 0.814 % | 0.179 % |
| PTAT copies | master, A, B, P copies, cascodes, source resistors | 0.609 % | 0.121 % |
| pair 1 | xm1, xm2 | 0.297 % | 0.119 % |
| amplifier load | NMOS mirror and R_L | 0.147 % | 0.124 % |
| resistors | R1 to R4 with the trim switches | 0.114 % | 0.066 % |
| CTAT OTA | input pair, load, degeneration, second stage | 0.098 % | 0.071 % |
| pair 2 | xm3, xm4 | 0.132 % | 0.057 % |
| Q3's copy | xm3, its cascode | 0.088 % | 0.044 % |
| pnp array | 26 units | 0.046 % | 0.041 % |
| amplifier tails | xmt1, xmt2 | 0.005 % | 0.012 % |
| bias | bgr_bias | 0.013 % | 0.006 % |
| PTAT second stage | CS, its resistor, the zero resistor | 0.001 % | 0.001 % |
| root-sum-square of the groups | | 1.092 % | 0.304 % |

Run on 2026-12-25 (both columns). The locked row is judged in CI on the extracted core, with its own
30 samples: 0.27 % there.

## Output noise by device

`make noise-breakdown` (scripts/noise_breakdown.tcl) runs `.noise` from 0.1 to 10 Hz at tt, code
128, 10 pF on Vref, on the schematic, with ngspice's per-device summary, and sums each device's
integrated noise. Run on 2026-12-25.

| block | before (µV rms, share of power) | after |
|---|---|---|
| whole output | 74.1 | 71.1 |
| pnp array (xcore.xpnp) | 70.9, 91.7 % | 70.6, 98.5 % |
| amplifier (xcore.xamp) | 15.5, 4.4 % | 6.7, 0.9 % |
| CTAT generator | 11.6, 2.5 % | 5.2, 0.5 % |
| PTAT copies and second stage | 8.9, 1.4 % | 1.7, 0.1 % |
| bias | 1.1, 0.0 % | 0.4, 0.0 % |
| resistors (xcore.xres) | 0.8, 0.0 % | 0.8, 0.0 % |

The largest single sources, after: the flicker noise of Q2 (51.8 µV, 53 % of the power) and of Q3
(42.3 µV, 35 %), then each Q1 unit (4.6 µV). The copies were never the main source: the pnp
model's flicker noise was already 92 % of the first cut's. These runs are of the previous array of
W3p40L3p40 units; the array of W0p68L0p68 units that replaced it (section "The low-noise pnp
array") brings the output to about 9 µV. The poly resistors
do make thermal noise in these runs (a lone res_high_po gave the expected 4kTR).

## Which start-up the circuit needs

`make startup-need` (scripts/startup_need.tcl) runs the startup bench (10 µs ramp, −40 and 125 °C)
on the schematic at the three corners and the crossings, as built and with one start-up removed
(its devices' gates tied to vss in a copy of the netlists). 290 µs means that Vref or the bias
never settled. Run on 2026-12-25.

| case | corner | t_settle_us (−40, 125 °C) | t_bias_us (−40, 125 °C) | end_err_pct (−40, 125 °C) |
|---|---|---|---|---|
| as built | tt | 54.8, 54.0 | 4.5, 3.9 | 0.0003, 0.0001 |
| as built | ss_cold | 65.2, 64.1 | 6.3, 5.4 | 0.0004, 0.0003 |
| as built | ff_hot | 44.2, 44.8 | 2.5, 2.3 | 0.00003, 0.00004 |
| as built | ff_lowv_hot | 43.2, 45.4 | 4.6, 3.6 | 0.00005, 0.00003 |
| as built | ss_lowr | 40.6, 42.3 | 5.0, 4.2 | 0.0004, 0.0003 |
| as built | ff_highr | 69.1, 66.4 | 6.0, 4.8 | 0.00006, 0.00002 |
| bias start-up removed | every corner and crossing | 290, 290 | 290, 290 | 97 to 100 |
| core start-up removed | tt | 290, 132.3 | 4.6, 4.0 | 100, 0.00004 |
| core start-up removed | ss_cold | 290, 284.2 | 6.3, 5.3 | 100, 0.11 |
| core start-up removed | ff_hot | 290, 68.9 | 2.4, 2.4 | 99.96, 0.00002 |
| core start-up removed | ff_lowv_hot | 290, 68.2 | 4.7, 3.7 | 99.97, 0.00003 |
| core start-up removed | ss_lowr | 290, 154.9 | 5.1, 4.1 | 100, 0.0002 |
| core start-up removed | ff_highr | 290, 99.7 | 6.0, 4.9 | 100, 0.00001 |

The crossings' bench runs at both temperature ends whatever the corner's own temperature, so the
cold and hot variants of ss_lowr and ff_highr give one row each. Both start-ups are needed for
operation, not for speed: without the bias's the β multiplier stays at zero everywhere, and without
the core's the core stays off at −40 °C at every corner (at 125 °C it starts late or not at all).
The planted fault `core_startup_wrong_node` (signoff/bandgap.toml) puts the core start-up's
detector on gp, which sits near vdd while the core is off: the startup row fails at every corner.

## Start-up with directed offsets

`make startup-skew` runs the bench `startup_skew` at −40 °C on the schematic, with pair 1's and
pair 2's output-side inputs narrowed to model 3σ offsets towards off (1.6 mV on pair 1, 3 mV on
pair 2). CI judges start-up over 30 mismatch samples of the extracted core instead, since the
extracted netlist has no sizing parameters. Run on 2026-12-25.

| corner | t_settle_us | end_err_pct | Vref (V) |
|---|---|---|---|
| tt | 56.7 | 0.00004 | 0.9762 |
| ss_cold | 68.0 | 0.00003 | 0.9787 |
| ff_hot | 45.5 | 0.00004 | 0.9739 |

## The T·lnT term

`make vref` runs `curvature_off` on the schematic at tt: with pair 2's tail scaled down to the
narrowest device the kit models (k from 3/13 to 0.016), the bow at code 128 is 5.05 mV and the
untrimmed box TC 190 ppm/°C, against 0.55 mV and 3.3 ppm/°C as built (curvature bench on the
schematic at tt; 0.54 mV on the extracted core in CI). Run on 2026-12-25, with the previous array
of W3p40L3p40 units and k = 3/13. With the present array and k = 5.5/13 the bow without the term is
7.38 mV and with it 0.32 mV at tt (schematic; section "The low-noise pnp array", pair 2's tail).

## Trim over mismatch

`make trim-mismatch` (scripts/plots.py) runs `signoff sim benches/records.toml trim --corner tt
--samples 30 -j 4`. The trim bench is the production procedure: readings at codes 0 and 255 at −40,
27 and 125 °C, the code that trim/trim.tcl picks from them, then the box TC at that code from −40 to
125 °C in 5 °C steps. It is applied once to each of 30 mismatch samples (fixed seeds 1 to 30) at tt,
on the extracted core with the schematic bias, PTAT and CTAT blocks. The run was made from the
working tree on top of commit b2ecf69, before these targets were committed, and took 2.4 minutes
with four ngspice runs at a time. Nothing failed.

| figure | value |
|---|---|
| samples within 20 ppm/°C | 30 of 30 |
| samples within 10 ppm/°C | 30 of 30 |
| worst box TC | 4.97 ppm/°C (sample 12, code 133) |
| median box TC | 3.75 ppm/°C |
| best box TC | 2.88 ppm/°C (sample 2) |
| codes picked | 121 to 147 (σ 5.9 codes) |
| without mismatch | code 132, 4.29 ppm/°C |

Each sample's code and box TC (ppm/°C):

| sample | code | TC | sample | code | TC | sample | code | TC |
|---|---|---|---|---|---|---|---|---|
| 1 | 147 | 3.97 | 11 | 142 | 4.72 | 21 | 136 | 3.54 |
| 2 | 133 | 2.88 | 12 | 133 | 4.97 | 22 | 132 | 3.55 |
| 3 | 139 | 3.47 | 13 | 131 | 4.16 | 23 | 138 | 3.79 |
| 4 | 133 | 3.30 | 14 | 127 | 4.33 | 24 | 129 | 4.30 |
| 5 | 135 | 4.05 | 15 | 131 | 3.25 | 25 | 125 | 3.56 |
| 6 | 130 | 3.75 | 16 | 135 | 4.11 | 26 | 130 | 4.03 |
| 7 | 130 | 3.47 | 17 | 142 | 4.54 | 27 | 130 | 3.99 |
| 8 | 121 | 3.57 | 18 | 135 | 3.22 | 28 | 130 | 3.75 |
| 9 | 125 | 3.69 | 19 | 130 | 3.58 | 29 | 139 | 3.27 |
| 10 | 139 | 3.54 | 20 | 130 | 4.47 | 30 | 123 | 3.81 |

After trimming, what remains is Vref's bow about its end-point line, and mismatch changes it
little: the worst sample is 0.7 ppm/°C above the run without mismatch.

## Vref against supply

`make supply-sweep` (scripts/plots.py) runs `signoff sim benches/records.toml supply --corner
tt,ss_cold,ff_hot --at temp=-40,27,125 -j 4`. The bench (benches/supply.sp) sweeps the supply
source from 1.71 to 1.98 V in 10 mV steps at code 128, with 10 pF on Vref. Each corner sets the
process, R and C, the sweep replaces its supply, and `--at` sets the temperature. Figures are from
the extracted core with the schematic bias, PTAT and CTAT blocks. The change is the largest minus
the smallest Vref over the 28 points, and the rejection is 20·log10(270 mV / change). The run was
made at commit f8d33c0 (the low-noise array, power-down and the wider copy resistors) and took
100 seconds. Nothing failed.

| corner | temperature | Vref at 1.8 V | change over 1.71–1.98 V | as rejection |
|---|---|---|---|---|
| tt | −40 °C | 1.0003 V | 0.142 mV | 65.6 dB |
| tt | 27 °C | 0.9994 V | 0.103 mV | 68.4 dB |
| tt | 125 °C | 0.9982 V | 0.113 mV | 67.6 dB |
| ss_cold | −40 °C | 1.0021 V | 0.150 mV | 65.1 dB |
| ss_cold | 27 °C | 1.0014 V | 0.102 mV | 68.4 dB |
| ss_cold | 125 °C | 1.0003 V | 0.100 mV | 68.7 dB |
| ff_hot | −40 °C | 0.9986 V | 0.142 mV | 65.6 dB |
| ff_hot | 27 °C | 0.9977 V | 0.104 mV | 68.3 dB |
| ff_hot | 125 °C | 0.9968 V | 0.145 mV | 65.4 dB |

The curves are in doc/vref_supply.png, drawn by the same run. The previous design (commit b2ecf69)
gave 0.104 to 0.154 mV over the same nine runs.

## The model at every corner and code

`make model-codes` (scripts/model_codes.tcl) runs the model bench (benches/model.tcl) at tt, ss_cold
and ff_hot with `signoff sim signoff/bandgap.toml model --corner tt,ss_cold,ff_hot -j 3`. At each
corner the bench fits the model from its block runs (the extracted core's pnp array, resistors and
amplifier, the schematic PTAT and CTAT copies and bias) and compares it with the transistors (the
extracted core with the schematic blocks) from −40 to 125 °C in 5 °C steps at codes 0, 128 and 255.
The script then runs the fitted model alone at all 256 codes from −40 to 125 °C in 1 °C steps, and
applies the production procedure (trim/trim.tcl) to the model's readings at codes 0 and 255. The
run was made at commit 1df5870 with this script, its target and the bench's card file not yet committed, and took 3.9 minutes.
Nothing failed.

| corner | model − transistors, worst at codes 0 / 128 / 255 | model − transistors, end-point slope S at 0 / 128 / 255 | R4 weights, worst deviation |
|---|---|---|---|
| tt | −0.133 / −0.102 / +0.177 mV | −0.160 / −0.134 / −0.134 mV | 0.032 LSB |
| ss_cold | −0.139 / −0.101 / +0.184 mV | −0.113 / −0.099 / −0.109 mV | 0.040 LSB |
| ff_hot | −0.207 / −0.165 / +0.171 mV | −0.261 / −0.213 / −0.189 mV | 0.022 LSB |

Only tt is a row (model_agreement, 0.5 mV). The agreement at ss_cold and ff_hot is recorded here
and holds within 0.21 mV.

All 256 codes on the model:

| corner | end-point TC at codes 0, 255 | largest TC step | smallest TC step (at code) | procedure's code | box TC there |
|---|---|---|---|---|---|
| tt | −230.9, +189.7 ppm/°C | 1.83 | 1.49 (255) | 133 | 2.68 ppm/°C |
| ss_cold | −224.9, +193.7 ppm/°C | 1.82 | 1.48 (255) | 130 | 2.15 ppm/°C |
| ff_hot | −234.9, +187.1 ppm/°C | 1.83 | 1.49 (255) | 135 | 3.51 ppm/°C |

The model's TC steps follow the transistors' largest step (1.83 ppm/°C in CI) and grow smoothly
with the code. The smallest step on the transistors is 1.05 ppm/°C at ss_cold (codes bench, CI),
where the switches' leakage bends the 127 → 128 step, and the model, whose R4 is the sum of its bit
weights, does not have that bend. On transistors the procedure picks code 132 at tt with a box TC
of 4.29 ppm/°C (`make plots`); the model picks 133, since its end-point slope is 0.13 mV lower, and
its box TC is lower because its error over temperature (up to ±0.1 mV at code 128) smooths part
of the transistors' bow. The model serves the code's effect and the trim range, not the last
ppm/°C of the trimmed TC, which is judged on transistors (row tc_trimmed).

## The low-noise pnp array

The array is 96 Q1, 4 Q2 and 8 Q3 units of pnp_05v5_W0p68L0p68, 12 × 9 active units in a ring of
46 dummies, with Q2 and Q3 on the array's centroid. Pair 2's tail is 5.5 units (k = 5.5/13), and
code 128 is re-centred by the copy ratios alone (kp = 0.8284, kc = 2.2488, with w3 = 2.8 keeping
Q3 at a Q1 unit's density), so R3, R4 and c0 = 888 are unchanged and Vref at code 0 stays where it
was. The runs below were made at commit 84fb2a8.

### Candidates

`make noise-units` (scripts/noise_units.tcl) builds a copy of the project for each candidate, with
the array, pair 2's tail and w3 changed. It centres code 128 at tt in each copy: Vref is
kp·A(T) + kc·B(T), so two vref runs give the kp and kc for zero end-point TC and 1 V at 27 °C. It
then runs scripts/noise_breakdown.tcl and scripts/mc_breakdown.tcl (every device, and the pnp array
alone, 30 samples) in the copy. All figures are from the schematic at tt.

| candidate | unit | Q1, Q2, Q3 | tail 2 | kp, kc | noise (µV rms) | pnp share of noise power | σ/mean, all | pnp alone |
|---|---|---|---|---|---|---|---|---|
| previous array | W3p40L3p40 | 24, 1, 1 | 3 | 0.9724, 2.1868 | 71.1 | 98.5 % | 0.319 % | 0.041 % |
| Q3 as 4 units | W3p40L3p40 | 24, 1, 4 | 3 | 0.9512, 2.1950 | 60.0 | 97.9 % | 0.255 % | 0.040 % |
| Q3 as 8 units | W3p40L3p40 | 24, 1, 8 | 3 | 0.9292, 2.2378 | 56.7 | 97.6 % | 0.306 % | 0.038 % |
| small, 2 and 2 | W0p68L0p68 | 48, 2, 2 | 5.5 | 0.8077, 2.2477 | 9.5 | 19.3 % | 0.376 % | 0.181 % |
| small, 4 and 4 | W0p68L0p68 | 96, 4, 4 | 5.5 | 0.8429, 2.2520 | 9.4 | 14.2 % | 0.366 % | 0.149 % |
| **chosen**, 4 and 8 | W0p68L0p68 | 96, 4, 8 | 5.5 | 0.8284, 2.2488 | 9.2 | 11.7 % | 0.314 % | 0.152 % |
| small, 6 and 4 | W0p68L0p68 | 144, 6, 4 | 5.5 | 0.8755, 2.2552 | 9.6 | 13.8 % | 0.297 % | 0.140 % |
| small, 8 and 4 | W0p68L0p68 | 192, 8, 4 | 5.5 | 0.8996, 2.2477 | 9.9 | 13.8 % | 0.354 % | 0.129 % |

With W3p40 units Q2 alone keeps about 52 µV, so no number of Q3 units reaches 30 µV. The W0p68
unit takes the pnp array from 70 µV to about 3 µV, and what remains is the amplifier's NMOS load
(5.9 µV for the pair) and the CTAT OTA's load (4.5 µV). Its I_S mismatch costs spread instead: the
array alone gives 0.15 % with four Q2 units and falls slowly with more (0.13 % with eight, which needs 192
Q1 units). We kept four Q2 units, as the array then fits the previous one's place in the core.
Q3 has eight units rather than four for the start-up (doc/failures.md, entry 31).

Thirty samples scatter σ/mean by about ±13 %, which is as large as the differences above, so the
spread was also taken over 120 samples (`signoff sim signoff/bandgap.toml mc --corner tt --samples
120`):

| array | netlist | σ/mean, 120 samples |
|---|---|---|
| previous (commit 8548e4e) | extracted core | 0.316 % |
| chosen (commit 84fb2a8) | extracted core | 0.335 % |
| previous | schematic | 0.342 % |
| small, 4 and 4 | schematic | 0.331 % |
| small, 6 and 4 | schematic | 0.343 % |
| small, 8 and 4 | schematic | 0.378 % |
| chosen | schematic | 0.345 % |

The schematic rows were run in copies like those above, with kp = 0.8429 and kc = 2.252 for the
4-unit Q3 arrays. The new array adds about 0.11 % in quadrature on the extracted core. The target
of 0.35 % is met by the 120-sample figure and missed by the mc bench's 30 samples (0.368 % on the
extracted core); more Q2 units did not move the 120-sample figure beyond its scatter.

### Pair 2's tail

The same script sweeps pair 2's tail on the chosen array, centred at tt for each tail, and runs the
curvature and trim benches and curvature_off (pair 2 scaled down to k = 0.016) at the three
corners, on the schematic.

| tail 2 | k | kp, kc | bow, mV (tt, ss_cold, ff_hot) | bow without the T·lnT term, mV | trimmed TC, ppm/°C (code) |
|---|---|---|---|---|---|
| 3 | 0.231 | 0.9012, 2.1593 | 2.65, 2.80, 2.51 | 7.26, 7.34, 7.09 | 16.46 (128), 16.80 (127), 15.57 (127) |
| 4 | 0.308 | 0.8734, 2.1937 | 1.46, 1.61, 1.32 | 7.31, 7.37, 7.17 | 9.44 (127), 9.53 (127), 8.63 (126) |
| 5 | 0.385 | 0.8434, 2.2305 | 0.50, 0.64, 0.42 | 7.36, 7.40, 7.26 | 3.71 (127), 4.58 (126), 4.12 (125) |
| **5.5** | 0.423 | 0.8284, 2.2488 | 0.32, 0.31, 0.43 | 7.38, 7.41, 7.30 | 3.06 (127), 3.26 (126), 4.11 (125) |
| 6 | 0.462 | 0.8137, 2.2669 | 0.59, 0.42, 0.80 | 7.40, 7.43, 7.34 | 4.69 (127), 4.05 (126), 5.99 (125) |

Without the T·lnT term the bow is 7.1 to 7.4 mV, against 5.05 mV with the previous array, because
of the unit's NF(T). At the previous k = 3/13 the trimmed TC is 15.6 to 16.8 ppm/°C. The tail of 5.5
units gives the smallest worst-case bow and TC. The pair's half unit is a width: the tail is one
11/4 device and pair 2 is 88/20 a side, still at pair 1's current density.

### The chosen design on the extracted core

Each bench once at each corner, `signoff sim signoff/bandgap.toml BENCH --corner tt,ss_cold,ff_hot`
at commit 84fb2a8: the extracted core with the schematic bias, PTAT and CTAT blocks. Mismatch rows
use 30 samples. The mc bench's row is at tt only.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise_stretch, 0.1–10 Hz (µV rms) | 9.04 | 9.09 | 10.19 |
| vref_untrimmed_spread (σ/mean, 30 samples) | 0.368 % | | |
| curvature_bow (mV) | 0.31 | 0.28 | 0.46 |
| tc_trimmed, box TC at the procedure's code (ppm/°C) | 2.64 (135) | 3.26 (133) | 4.32 (133) |
| trim_bracket, worst of 30 samples (ppm/°C) | 167.8 | 169.1 | 170.7 |
| tc_step_max (ppm/°C) | 1.81 | 1.81 | 1.81 |
| tc_monotonic (ppm/°C) | 1.21 | 1.07 | 1.36 |
| vref_typical, 27 °C (V) | 0.9994 | 1.0013 | 0.9977 |
| vref_corners, −40 to 125 °C (V) | 0.9982–1.0003 | 1.0002–1.0019 | 0.9969–0.9986 |
| psrr_dc and psrr_margin, worst code (dB) | 65.9 | 58.2 | 67.0 |
| pm_ptat_loop (°) | 73.7 | 84.1 | 58.3 |
| pm_ctat_loop (°) | 60.7 | 63.2 | 57.9 |
| startup, −40 and 125 °C (µs) | 50.1, 50.6 | 62.3, 57.3 | 40.9, 43.6 |
| startup_mismatch, 30 samples at −40 °C (µs) | 53.2 | 64.2 | 41.4 |
| startup_bias (µs) | 4.6 | 6.4 | 2.5 |
| supply_current (µA) | 9.97 | 7.97 | 13.15 |
| switch_ron, 125 °C | 0.059 | 0.058 | 0.060 |
| amp_tail_headroom (mV) | 667 | 265 | 1260 |
| copy_headroom, code 0 (mV) | 63.5 | 24.0 | 36.8 |
| model_agreement (mV) | 0.246 | | |
| r4_weight_error (LSB) | 0.032 | | |

Every row is met. The copies' margin at ss_cold fell from 35 to 24 mV, mostly because Q3's copy
now carries twice the current through the CTAT copies' shared source resistor. The startup row's
worst case is 62.3 µs, against 61.9 µs before. In the same configuration `signoff run
signoff/bgr_core.toml` passed DRC, LVS, extraction, array_dveb (1.000 at every corner) and the
pnp_missing_via fault, and the r4_bit6_short_tap patch, applied to a copy, was caught at tt by
tc_monotonic (−26.5 ppm/°C) and r4_weight_error (13.7 LSB).

### Spread

At commit 1214387 the mc bench gave σ/mean of 0.333 % over its 30 samples and 0.314 % over 120
(tt, 27 °C, code 128, extracted core). At commit 84fb2a8 it had given 0.368 % and 0.335 %; we
did not trace which of the changes merged since then moved it. `make mc-breakdown` on commit
1214387 (schematic, 30 samples at tt) gave the groups below, with the array split into its three
devices. The drawn core's groups (pairs 1 and 2, the amplifier's load and tails, R1 to R4 and the
array) make 0.18 % in quadrature and those of bgr_ptat and bgr_ctat 0.22 %, so the reduction was
sought in the copies and the CTAT OTA, which need no redraw.

| group | commit 1214387 | this design |
|---|---|---|
| all devices | 0.296 % | 0.280 % |
| CTAT copies | 0.159 % | 0.121 % |
| amplifier load | 0.122 % | 0.122 % |
| PTAT copies | 0.111 % | 0.106 % |
| Q2 (4 units) | 0.107 % | 0.107 % |
| CTAT OTA | 0.095 % | 0.095 % |
| pair 1 | 0.080 % | 0.080 % |
| pair 2 | 0.072 % | 0.072 % |
| resistors R1 to R4 | 0.053 % | 0.053 % |
| Q3's copy | 0.043 % | 0.043 % |
| Q3 (8 units) | 0.038 % | 0.038 % |
| amplifier tails | 0.026 % | 0.026 % |
| Q1 (96 units) | 0.012 % | 0.012 % |
| bias | 0.005 % | 0.005 % |
| PTAT second stage | 0.001 % | 0.001 % |
| root-sum-square of the groups | 0.302 % | 0.282 % |

Smaller groups, run with the script's group argument on commit 1214387, split the copies further.
The source resistors gave 0.122 % in the CTAT block and 0.059 % in the PTAT block. Of the
transistors, the I_C copy gave 0.109 %, the K_C copy 0.071 %, PTAT copy A 0.084 %, P 0.059 % and
B 0.026 %. The masters gave nothing, because each loop sets its master's current. In the CTAT OTA
the input pair gave 0.064 % and the load mirror 0.040 %.

Attempt 1 is commit 13157c8, and attempts 2 to 4 were run in copies of it, each with one change.
Each was judged with `signoff sim signoff/bandgap.toml mc --corner tt` (30 samples) and again
with `--samples 120`, on the extracted core.

| attempt | change | 30 samples | 120 samples | cost |
|---|---|---|---|---|
| none | commit 1214387 | 0.333 % | 0.314 % | |
| 1, **kept** | the copies' source resistors 1.41 µm wide instead of 0.69 µm, at the same R | 0.323 % | 0.300 % | about four times the resistor area (4,600 µm² for the seven resistors); copy_headroom 23.0 mV at ss_cold |
| 2 | CTAT copies twice as wide (master and I_C copy 64/16, K_C copy 144/16, Q3's copy 5.6/16) | 0.332 % | 0.317 % | pm_ctat_loop 50.0° at ff_hot |
| 3 | the copies' source resistors 2.85 µm wide | 0.321 % | 0.296 % | about 19,000 µm² of resistor |
| 4 | PTAT copies twice as wide (64/16, P copy 53/16) | 0.310 % | 0.292 % | pm_ptat_loop 52.1° at ff_hot |

Attempt 1 halves the resistors' mismatch at the same R, so no current or drop moves: Vref
at tt, 27 °C stayed at 0.9994 V and needed no re-centring. In attempt 2 the breakdown (schematic)
showed the I_C copy's share falling to 0.085 % and the K_C copy's to 0.064 %, but with every
device's mismatch the spread was 0.283 % against 0.280 % for attempt 1, and the doubled gate
capacitance on gc cost 8° of the CTAT loop's margin (doc/failures.md, entry 33). Attempt 2 was not
re-centred (Vref 1.0018 V at tt, 27 °C). Attempts 3 and 4 lower the 120-sample figure by another
1 % and 3 % of its value, for four times attempt 1's resistor area or 6° of the PTAT loop's
margin at ff_hot, so we kept attempt 1 alone. Only the two copy groups changed in attempt 1, and the
schematic's spread with every device's mismatch fell with them (0.296 to 0.280 %, while the
root-sum-square of the groups fell from 0.302 to 0.282 %).

The kept design (the netlists of commit 13157c8) was run at tt, ss_cold and ff_hot with `signoff sim signoff/bandgap.toml BENCH
--corner tt,ss_cold,ff_hot` (extracted core, schematic bias, PTAT and CTAT blocks). The
startup, dips and wake benches were run with `--samples 0` at the three corners, and once more at
tt with their mismatch rows.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| vref_untrimmed_spread, σ/mean (30 samples; 120 samples) | 0.323 %; 0.300 % | | |
| vref_typical, 27 °C (V) | 0.9994 | 1.0014 | 0.9977 |
| vref_corners, −40 to 125 °C (V) | 0.9982–1.0003 | 1.0002–1.0020 | 0.9969–0.9987 |
| curvature_bow (mV) | 0.31 | 0.28 | 0.46 |
| tc_trimmed, box TC at the procedure's code (ppm/°C) | 2.71 (135) | 3.29 (133) | 4.55 (133) |
| psrr_dc and psrr_margin, worst code (dB) | 65.9 | 58.1 | 67.0 |
| pm_ptat_loop (°) | 73.7 | 84.1 | 58.4 |
| pm_ctat_loop (°) | 60.7 | 63.1 | 57.9 |
| startup, −40 and 125 °C (µs) | 50.5, 51.7 | 61.9, 58.1 | 40.7, 44.4 |
| startup_mismatch, 30 samples at −40 °C (µs) | 52.7 | | |
| startup_bias (µs) | 4.8 | 6.6 | 2.8 |
| dip_recovery, worst dip, −40 and 125 °C (µs) | 47.2, 53.8 | 35.4, 56.8 | 28.8, 48.9 |
| wake after 5 µs, −40 and 125 °C (µs) | 60.4, 67.9 | 64.0, 75.2 | 55.3, 61.0 |
| wake_long after 1 ms, −40 and 125 °C (µs) | 60.1, 58.1 | 63.9, 61.3 | 51.7, 54.3 |
| wake_mismatch and wake_long_mismatch, 30 samples at −40 °C (µs) | 61.8, 61.1 | | |
| supply_current (µA) | 10.03 | | |
| amp_tail_headroom (mV) | 667 | 265 | 1260 |
| copy_headroom, code 0 (mV) | 63.5 | 23.0 | 38.2 |

Every row is met. Against the same benches on commit 1214387, copy_headroom at ss_cold fell from
24.0 to 23.0 mV (the K_C copy is the tightest there), tc_trimmed at ff_hot rose from 4.34 to
4.55 ppm/°C, and the worst cases of the wake and dip rows moved by less than 0.3 µs.
The supply current at tt is 10.03 µA on both commits, over the plan's budget of 10 µA
(doc/failures.md, entry 34); the widths do not change any current.
