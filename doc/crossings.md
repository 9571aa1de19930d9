# Crossings

The short benches (vref, stab, psrr, startup, ron, headroom) were run once, outside CI, at the
crossings that the ranges allow, beside the three corners of `signoff/bandgap.toml`. The crossings
are corners of `benches/records.toml`, all at 1.71 V:

| crossing | process | temperature | resistors and capacitors |
|---|---|---|---|
| ss_cold (a CI corner) | ss | −40 °C | high |
| ff_lowv_hot | ff | 125 °C | low |
| ss_lowr, cold and hot | ss | −40 and 125 °C | low |
| ff_highr, cold and hot | ff | −40 and 125 °C | high |

The Ron crossing (ss, 125 °C, 1.71 V, low R) is ss_lowr's ron run at 125 °C.

Command: `make crossings` (`tclsh scripts/crossings.tcl`), run on 2026-12-25 with the extracted core
(capacitance only) and the schematic bias, PTAT and CTAT blocks. The startup and ron benches run at
−40 and 125 °C at every crossing and vref at its three temperatures, so their figures repeat for the
cold and hot variants of a crossing. In the first run the ff_highr hot benches after stab found no
GDS, because the core was being rebuilt at that moment, and the script, as it then stood, counted such
a run as figures; it now counts a run that prints an error, or a row that is not met, as a failure.
ff_highr at 125 °C was then run again alone (`tclsh scripts/crossings.tcl ff_highr_hot`) and the
table holds that run. Failures counted: 0. Every row of `signoff/bandgap.toml` that these benches carry, the project's own rows included
(psrr_margin, copy_headroom, the start-up rows over 30 mismatch samples), was met at every crossing.

| crossing | Vref, −40 to 125 °C (V) | PM PTAT / CTAT (°) | PSRR, worst code (dB) | t_settle −40, 125 °C (µs) | Ron ratio, max | leak_err at 125 °C (mV) | tail V_SD (mV) | copy margin (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.0023 to 1.0028 | 82.2 / 63.9 | 59.8 | 61.9, 55.9 | 0.058 | −0.321 | 285 | 34.9 |
| ff_lowv_hot | 0.9968 to 0.9986 | 55.3 / 58.7 | 56.1 | 39.3, 39.9 | 0.069 | −0.225 | 1028 | 58.4 |
| ss_lowr, at −40 °C | 1.0018 to 1.0019 | 73.2 / 58.3 | 58.5 | 39.0, 36.6 | 0.077 | −0.241 | 272 | 26.6 |
| ss_lowr, at 125 °C | 1.0018 to 1.0019 | 55.7 / 60.2 | 58.4 | 39.0, 36.6 | 0.077 | −0.241 | 863 | 80.4 |
| ff_highr, at −40 °C | 0.9972 to 0.9997 | 80.9 / 63.1 | 60.3 | 64.9, 60.5 | 0.052 | −0.300 | 450 | 15.5 |
| ff_highr, at 125 °C | 0.9972 to 0.9997 | 65.5 / 64.2 | 59.2 | 64.9, 60.5 | 0.052 | −0.300 | 1046 | 82.8 |


Notes:

- PSRR is lowest at ff_lowv_hot (56.1 dB at code 0), where the output cascodes have the least V_SD;
  it still meets the 56 dB margin row.
- Ron is largest at ss_lowr at 125 °C, 0.077 of R_LSB (row 0.1).
- The leakage error of the off switches (F6, code 255, 125 °C) is over its 0.2 mV budget at every
  crossing and corner: −0.22 to −0.32 mV, worst at ss_cold's 125 °C run (high R), −0.30 mV at
  ff_highr. tc_monotonic is met at every corner (1.05 ppm/°C at least, CI run), so the budget is
  missed, not a row; it stays on `signoff/pending` (f6-leakage). The TC that it costs was not
  measured separately.
- The smallest copy margin (V_SD − V_DSsat at code 0) is 15.5 mV at ff_highr, −40 °C.
