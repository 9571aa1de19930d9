# lirbandgap

A trimmed, curvature-compensated (T·lnT) bandgap voltage reference for SKY130: a hard macro that
supplies the reference buffers of a 12-bit ADC and DAC. Vref = 1.000 V into 10 pF, from a 1.71 to
1.98 V supply over −40 to 125 °C, at about 9 µA, with an 8-bit temperature-coefficient trim on pins.
Curvature is cancelled by a dual-differential-pair error amplifier that adds V_EB1 − V_EB3 (a third
pnp on a CTAT current) to the PTAT loop; the trim switches R4, the bottom of the CTAT resistor.

State: first cut on transistors (hand-written SPICE), every locked row measured by its bench; the
model, the drawn core, the planted faults and the datasheet are not built yet (`signoff/pending`).

## Block diagram

    vdd ──┬──────────────┬───────────────────────┬──────────────────────────────┐
          │              │                       │                              │
     bgr_bias        bgr_ptat                bgr_ctat                           │
     β multiplier    NMOS CS (gate ao) →     5T LVT OTA (vb against vc) →       │
     + pull-down     LVT PMOS diode →        C_CT → NMOS CS → LVT PMOS diode →  │
     start-up,       cascoded copies         cascoded copies to vc, e3, vref    │
     cascode bias    to va, vb, vref;                                           │
     vbc             core start-up                                              │
          │ vbp vbc      ▲ao  │va │vb │vref      ▲vc,vb  │vc │e3 │vref          │
    ┌─────┴──────────────┴────┴───┴───┴───── bgr_core ──┴───┴───┴──────────────┴───┐
    │ bgr_amp  pair 1 va↔vb (13 units), pair 2 e1↔e3 (3 units): k = 3/13          │
    │ bgr_pnp  Q1 = 24 units on e1, Q2 on vb, Q3 on e3 (pnp_05v5_W3p40L3p40)      │
    │ bgr_res  R1 va→e1 · R2 vref→vss · R3 vc→n4 · R4 n4→vss (8 bits, t0..t7)      │
    └──────────────────────────────────────────────────────────────────────────────┘

    I_P = [V_T ln 24 + k·(V_EB1 − V_EB3)]/R1     I_C = V_EB2/(R3 + R4(code))
    Vref = R2·(I_P + 2.22·I_C)                    R4(code) = code · 1 kΩ (+ 8 switch Ron)

## Results

Figures from `signoff run signoff/bandgap.toml` in CI's clean clone of this landing (the "CI run",
2026-12-24), on the **schematic** (no layout is extracted yet) at the corners tt (1.8 V), ss_cold
(ss, 1.71 V, −40 °C, high R and C) and ff_hot (ff, 1.98 V, 125 °C, low R and C); "worst" is the
worst value over the corners (and mismatch samples where the row has them). The verdict of that
run is **SIGNOFF OPEN**: not signed off; what fails is on `signoff/pending`.

| row | limit | worst (where) | state |
|---|---|---|---|
| tc_trimmed: box TC at the procedure's code | ≤ 20 ppm/°C | 3.70 (ff_hot); tt 2.06 | met on the schematic; the extracted core is not drawn yet |
| vref_untrimmed_spread: σ/mean at 27 °C, code 128 | ≤ 0.5 % | 1.05 % (tt, 30 samples) | **missed**, pending |
| trim_bracket: codes 0/255 bracket zero TC | ≥ 0 ppm/°C | 119 (ss_cold, sample 5) | met |
| tc_step_max | ≤ 3 ppm/°C | 1.79 (ff_hot) | met |
| tc_monotonic | ≥ 0 ppm/°C | 1.04 (ss_cold) | met |
| psrr_dc at codes 0, 128, 255 | ≥ 50 dB | 50.3 (ss_cold, code 0); tt 59.2 | met, thin |
| pm_ptat_loop | ≥ 45° | 71.0 (ff_hot) | met |
| pm_ctat_loop | ≥ 45° | 76.7 (ff_hot) | met |
| startup: Vref within 1 % after the ramp, −40 and 125 °C | ≤ 100 µs | 53.6 (ss_cold, −40 °C) | met |
| startup_bias | ≤ 100 µs | 0 (settled within the ramp) | met |
| supply_current (tt) | ≤ 20 µA | 9.08 | met |
| switch_ron, −40 and 125 °C | ≤ 0.1 | 0.059 (ff_hot, 125 °C) | met |
| amp_tail_headroom | ≥ 150 mV | 226 (ss_cold) | met |
| vref_typical: 27 °C, code 128 (tt) | 0.985–1.015 V | 0.99973 | met |
| vref_corners: −40, 27, 125 °C, code 128 | 0.95–1.05 V | 0.9930–1.0071 | met |
| model_agreement | ≤ 0.5 mV | — | not built (pending) |
| tc_trimmed_stretch (stretch) | ≤ 10 ppm/°C | 3.70 | met |
| noise_stretch, 0.1–10 Hz (stretch, tt) | ≤ 30 µV | 74.1 | missed (stretch, gates nothing) |
| *own:* startup_offset, 3σ offsets towards off, −40 °C | ≤ 100 µs | 53.5 (ss_cold) | met |
| *own:* startup_end_level / startup_dc_level | ≤ 1 % / 0.95–1.05 V | 2.4e-4 % / 0.993–1.007 V | met |
| *own:* curvature_bow at code 128 | ≤ 1.0 mV | 0.55 (ff_hot); 4.3–4.8 mV with pair 2 scaled down | met |

The T·lnT term at work (`make vref`, tt, schematic): Vref's bow over −40 to 125 °C at code 128 is
0.31 mV as built, and 4.57 mV with pair 2's tail scaled from 3 units to 0.21 (k from 0.23 to 0.016)
from the bench; the untrimmed box TC goes from 1.3 to 178 ppm/°C. Supply current with all trim
pins open: 9.4 µA (idd, tt); Vref then reads code 0 (vref, tt: 1.077 V).

## Set up and run

On a fresh machine of the project's kind (ngspice, the kit and signoff come with it; the two Debian
packages are what `.ci/run` installs too):

    apt-get install -y make tcl && make vref   # the main bench: Vref at tt, and the curvature with and without the T·lnT term
    make test                                  # the project's tests (tcltest: trim procedure, bench measurements)

`make signoff` runs `signoff run` on every configuration in `signoff/` (what CI does after the
tests); `make bench B=codes C=ss_cold` runs one bench at one corner.

## Tools

- **signoff**, the sign-off command installed on the project's machines: the project needs it, and
  only a run whose last line is **SIGNOFF PASS** is signed off. `signoff run signoff/bandgap.toml`
  simulates every bench at the corners tt, ss_cold and ff_hot (and mismatch samples where a row asks)
  and holds each figure to the locked limits (`signoff/bandgap.limits.toml`, an equal copy of the
  lock). SIGNOFF OPEN means that everything that failed is on `signoff/pending`: not signed off.
- ngspice (45), the SKY130 kit under `$PDK_ROOT` (models from `libs.tech/combined`), tclsh 8.6 with
  tcltest.

## Files

| path | what |
|---|---|
| `spice/` | one block a file, hand-written: `bgr` (top), `bgr_bias`, `bgr_core` (`bgr_amp`, `bgr_pnp`, `bgr_res`, `bgr_trimbit`), `bgr_ptat`, `bgr_ctat` |
| `benches/` | plain ngspice decks, one per bench the rows name (`vref mc bracket codes psrr stab startup idd ron headroom noise`) and `curvature`; `trim.tcl` is the trim command bench |
| `trim/trim.tcl` | the production trim procedure: codes 0 and 255 at −40/27/125 °C → the code that zeroes the end-point slope |
| `tests/` | tcltest: the trim procedure (`tests/trim`); the measurements of stab, codes and bracket run on known loops and known TC curves (`tests/benches`); inputs in `tests/cases/`; `tclsh tests/all.tcl` runs them |
| `signoff/` | `bandgap.toml` (cells, benches, the project's own rows), the locked limits' copy, `pending` |
| `doc/` | `failures.md` (design failures, causes, fixes), `design-review.md` (F1–F12), `design_review.rst` (issue 4's cases) |
