# lirbandgap

A trimmed, curvature-compensated (T·lnT) bandgap voltage reference for SKY130: a hard macro that
supplies the reference buffers of a 12-bit ADC and DAC. Vref = 1.000 V into 10 pF, from a 1.71 to
1.98 V supply over −40 to 125 °C, at about 10 µA, with an 8-bit temperature-coefficient trim on pins
and a power-down pin. Curvature is cancelled by a dual-differential-pair error amplifier that adds
V_EB1 − V_EB3 (a third pnp on a CTAT current) to the PTAT loop; the trim switches R4, the bottom of
the CTAT resistor. The pnp array is made of the kit's small pnp unit, whose low flicker noise keeps
the output at about 9 µV rms from 0.1 to 10 Hz, and the bias start-up senses a current that
flows, so the reference recovers by itself from supply dips.

Every block is drawn in Magic from the kit's device generators: the core (amplifier, pnp array, R1
to R4 with the trim switches and buffers), the bias, the PTAT loop's second stage and copies, and
the CTAT generator. `layout/bgr.tcl` places the four blocks and wires them into the macro, 315.7 ×
376.6 µm (0.119 mm²), and Magic writes its LEF abstract; every row is signed off on extracted
netlists, and the macro's own rows on the flat extraction of the whole macro. A Verilog-A model
(`model/bgr.va`, compiled by OpenVAF) gives Vref against temperature, code and supply, and the
power-down state, with its parameters fitted from block simulations at each corner. There is no
synthesised logic, so there is no digital flow: the trim bits and pd are pins, buffered by
transistor inverters. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

    vdd ──┬──────────────┬───────────────────────┬──────────────────────────────┐
          │              │                       │                              │
     bgr_bias        bgr_ptat                bgr_ctat                           │
     cascoded β      NMOS CS (gate ao) →     5T LVT OTA (vb against vc) →       │
     multiplier,     LVT PMOS diode →        C_CT → NMOS CS → LVT PMOS diode →  │
     start-up that   degenerated, cascoded   degenerated, cascoded copies to    │
     senses I_B,     copies to va, vb, vref; vc, e3, vref; pre-charge of C_CT   │
     vbc, vcn; pd    core start-up                                              │
     pin stage ──── sleep, run (power-down switches in every block)             │
          │ vbp vbc      ▲ao  │va │vb │vref      ▲vc,vb  │vc │e3 │vref          │
    ┌─────┴──────────────┴────┴───┴───┴──────── bgr_core ────┴───┴───┴──────────┴───┐
    │ bgr_amp  pair 1 va↔vb (208/20 a side), pair 2 e1↔e3 (88/20): k = 5.5/13         │
    │ bgr_pnp  Q1 = 96 units on e1, Q2 = 4 on vb, Q3 = 8 on e3 (pnp_05v5_W0p68L0p68,  │
    │          12×9 in common centroid, a ring of dummies: 14×11)                     │
    │ bgr_res  R1 va→e1 · R2 vref→vss · R3 vc→n4 · R4 n4→vss (8 bits, t0..t7), one unit │
    └──────────────────────────────────────────────────────────────────────────────────┘

    I_P = [V_T ln 24 + k·(V_EB1 − V_EB3)]/R1     I_C = V_EB2/(R3 + R4)
    Vref = R2·(0.8284·I_P + 2.2488·I_C)           R4(code) = code · 1 kΩ (+ one switch Ron a bit)

The macro, from the bottom left: bgr_ctat (125 × 181 µm) and bgr_ptat (125 × 122 µm) in a column,
a channel with the vss and vdd straps (metal4) and one metal3 track a net, vref between vss
shields, then the core (175 × 306 µm); bgr_bias (310 × 65 µm) spans the top above a second channel.
vdd, vss, vref and the trim pins are on the macro's edges (pin table in the datasheet).

![The drawn macro, 315.7 × 376.6 µm](doc/bgr.png)

The drawn core alone is 175 × 306 µm (53,542 µm², over the plan's 40,000 µm² budget, which is not a
row; the bounding boxes of its three blocks alone cover 43,213 µm², so re-placing them in the
macro cannot meet it).

## Results

Figures from CI (`bash .ci/run` in a clean clone of commit 2b3691d, with an empty HOME and a copy of
the shared documents beside it): `signoff run` on every configuration at the corners tt (1.8 V,
27 °C), ss_cold (ss, 1.71 V, −40 °C, high R and C) and ff_hot (ff, 1.98 V, 125 °C, low R and C),
with 30 mismatch samples where a row asks. Every block is the **extracted layout** (capacitance
only): signoff/bandgap.toml simulates the four leaves extracted one by one, with the wiring
between them ideal, and signoff/bgr.toml the flat extraction of the whole macro, wiring between the
leaves included. The model row compares the **Verilog-A model** with the extracted leaves. "Worst"
is over the corners, temperatures, codes and samples of the row. The run took 29.7 minutes on 8
cores: tests 301 passed and **SIGNOFF PASS** for all six configurations, so every row of the lock
and every own row is met, and the six planted fault entries (five faults) are caught. The budgets left on
`signoff/pending` are not rows. CI on the last code commit, 296e90f (the codes bench in eight ranges
instead of four), gave the same verdicts and every row's figure to the printed digit, in 31.8
minutes: over the 30 minutes that CI aims at, by the spec and fault phases of signoff/bandgap.toml
(20.6 and 8.9 minutes) with every block extracted.

| row | limit | worst (where) | state |
|---|---|---|---|
| tc_trimmed: box TC at the procedure's code | ≤ 20 ppm/°C | 3.32 (tt, code 138) | met |
| vref_untrimmed_spread: σ/mean at 27 °C, code 128 | ≤ 0.5 % | 0.283 % (tt, 30 samples) | met |
| trim_bracket: codes 0/255 bracket zero TC | ≥ 0 ppm/°C | 154 (ss_cold sample 1) | met |
| tc_step_max | ≤ 3 ppm/°C | 1.81 (tt) | met |
| tc_monotonic | ≥ 0 ppm/°C | 1.07 (ss_cold) | met |
| psrr_dc at codes 0, 128, 255 | ≥ 50 dB | 58.0 (ss_cold, code 0) | met |
| pm_ptat_loop | ≥ 45° | 61.4 (ff_hot) | met |
| pm_ctat_loop | ≥ 45° | 58.1 (ff_hot) | met |
| startup: Vref within 1 % after the ramp, −40 and 125 °C | ≤ 100 µs | 64.8 (ss_cold, −40 °C) | met |
| startup_bias | ≤ 100 µs | 7.3 (ss_cold, −40 °C) | met |
| supply_current (tt) | ≤ 20 µA | 9.96 (tt) | met |
| switch_ron, −40 and 125 °C | ≤ 0.1 | 0.060 (ff_hot, 125 °C) | met |
| amp_tail_headroom | ≥ 150 mV | 268 (ss_cold) | met |
| vref_typical: 27 °C, code 128 (tt) | 0.985–1.015 V | 0.9984 (tt) | met |
| vref_corners: −40, 27, 125 °C, code 128 | 0.95–1.05 V | 0.9956–1.0011 | met |
| model_agreement, codes 0, 128, 255 (tt) | ≤ 0.5 mV | 0.240 (tt) | met |
| tc_trimmed_stretch (stretch) | ≤ 10 ppm/°C | 3.32 (tt) | met (stretch) |
| noise_stretch, 0.1–10 Hz (stretch, tt) | ≤ 30 µV | 9.1 (tt) | met (stretch) |
| *own:* psrr_margin | ≥ 56 dB | 58.0 (ss_cold) | met |
| *own:* copy_headroom, code 0 | ≥ 0 mV | 20.6 (ss_cold) | met |
| *own:* startup_mismatch, 30 samples at tt, −40 °C | ≤ 100 µs | 57.9 (sample 5) | met |
| *own:* startup_end_level (and over the samples), startup_dc_level | ≤ 1 %; 0.95–1.05 V | 7.6e-04 (ss_cold, −40 °C); 0.9956–1.0011 V | met |
| *own:* curvature_bow at code 128 | ≤ 1.0 mV | 0.37 (ff_hot) | met |
| *own:* r4_weight_error (tt) | ≤ 0.5 LSB | 0.032 (tt) | met |
| *own:* dip_recovery: 20 µs dips to 0, 0.4, 0.8, 1.2 V, −40 and 125 °C | ≤ 100 µs | 61.6 (ss_cold, 125 °C) | met |
| *own:* dip_end_level | ≤ 1 % | 0.005 (ff_hot, −40 °C) | met |
| *own:* pd_current, power-down (tt) | ≤ 50 nA | 0.24 (tt) | met |
| *own:* pd_vref, Vref in power-down | ≤ 10 mV | 0.56 (ff_hot) | met |
| *own:* pd_pulldown_shift, −40 and 125 °C | ±20 µV | −5.2 (ff_hot) | met |
| *own:* wake: pd high 5 µs, −40 and 125 °C | ≤ 100 µs | 79.4 (ss_cold, 125 °C) | met |
| *own:* wake_long: pd high 1 ms | ≤ 100 µs | 70.0 (ss_cold, −40 °C) | met |
| *own:* wake_end_level, wake_long_end_level | ≤ 1 % | 0.011 (ff_hot, −40 °C) | met |
| *own:* wake_core_startup (and after 1 ms) | ≤ 5 µs | 0.74 (ss_cold, 125 °C) | met |
| *own:* wake_mismatch, wake_long_mismatch (30 samples, tt, −40 °C) | ≤ 100 µs | 65.3 (sample 10) | met |
| *bgr, flat extraction:* macro_vref_typical (tt) | 0.985–1.015 V | 0.9984 | met |
| *bgr:* macro_startup, −40 and 125 °C | ≤ 100 µs | 64.7 (ss_cold, −40 °C) | met |
| *bgr:* macro_psrr_code0, macro_psrr_code255 | ≥ 50 dB | 58.0, 63.7 (ss_cold) | met |
| *bgr:* macro_supply_current (tt) | ≤ 20 µA | 9.96 | met |
| *bgr:* macro_pd_current (tt) | ≤ 50 nA | 0.24 | met |
| *bgr:* macro_width, macro_height; goals: area, aspect | ≤ 490 µm; ≤ 0.12 mm², 0.5–2 | 315.68 × 376.60 µm; 0.119 mm², 0.84 | met |
| *bgr_core:* array_dveb, the array's ΔV_EB over a kit unit pair's | 0.98–1.02 | 1.000 (every corner) | met |
| *bgr_bias:* bias_current, I_B at 27 °C | 0.19–0.31 µA | 0.199 (ss_cold) to 0.262 (ff_hot) | met |
| *bgr_ptat:* ptat_copy_kp, ptat_copy_ab at 27 °C | 0.99–1.01; 0.995–1.005 | 1.0038 (ss_cold); 1.000 | met |
| *bgr_ctat:* ctat_copy_ratio_r at 27 °C | 0.99–1.01 | 1.0004 (ff_hot) | met |

Each drawn block is DRC clean in the kit's KLayout deck and in Magic's rules, LVS matched and
extracted in its own configuration; the macro is, in signoff/bgr.toml, with its LEF checked (size,
pins on their nets' metal, all metal under PIN or OBS). Faults planted in CI: `core_startup_wrong_node`
(the core start-up's detector on the wrong node, in bgr_ptat's layout and schematic; caught by the
startup row), `bias_detector_on_vbn` (the bias start-up's detector a gate on vbn alone, in bgr_bias's
layout and schematic; caught by dip_recovery), `r4_bit6_short_tap` (bit 6 of R4 tapped two units
early, in the layout and the schematic generator alike; caught by tc_monotonic and by
r4_weight_error, two entries), `pnp_missing_via` (one emitter via of the pnp array; caught by the
core's LVS) and `ctat_vdd_untapped` (bgr_ctat's vdd rail left off the macro's strap; caught by the
macro's LVS). Records kept outside CI (mismatch and noise breakdowns, the pnp unit candidates,
crossings, start-up need, trim over mismatch, Vref against supply, the model at every corner and
code) are in [doc/records.md](doc/records.md) and [doc/crossings.md](doc/crossings.md); they were
run before the bias, PTAT and CTAT blocks were drawn. The review findings and their state are in
[doc/design_review.rst](doc/design_review.rst), design failures in [doc/failures.md](doc/failures.md).

## Set up and run

On a fresh machine of the project's kind (ngspice, Magic, the kit and signoff come with it; the two
Debian packages are what `.ci/run` installs too):

    apt-get install -y make tcl && make vref   # the main bench: Vref at tt, and the curvature with and without the T·lnT term
    make test                                  # the project's tests (tcltest: trim procedure, bench measurements, model fit)

`make signoff` draws every block and the macro (`make layout`), compiles the model (`make model`) and runs `signoff run` on every configuration in
`signoff/` (what CI does after the tests); `make bench B=codes C=ss_cold` runs one bench at one
corner; `make help` lists the record targets.

## Tools

- **signoff**, the sign-off command installed on the project's machines: the project needs it, and
  only a run whose last line is **SIGNOFF PASS** is signed off. `signoff run signoff/bandgap.toml`
  simulates every bench at the corners tt, ss_cold and ff_hot (and mismatch samples where a row asks)
  and holds each figure to the locked limits (`signoff/bandgap.limits.toml`, an equal copy of the
  lock). SIGNOFF OPEN means that everything that failed is on `signoff/pending`: not signed off.
- ngspice (45), Magic, OpenVAF, the SKY130 kit under `$PDK_ROOT` (models from `libs.tech/combined`),
  tclsh 8.6 with tcltest, and `$PYTHON_EXE` with the klayout module for the layout picture.
  `make plots` installs a pinned matplotlib into a venv under `build/` for the datasheet's curves.

## Files

| path | what |
|---|---|
| `spice/` | one block a file: `bgr` (top), `bgr_bias`, `bgr_core` (`bgr_amp`, `bgr_pnp`, `bgr_res`, `bgr_trimbit`), `bgr_ptat`, `bgr_ctat`; devices with their sizing reasons, and the long resistors of bgr_bias, bgr_ptat and bgr_ctat written unit by unit as drawn (LVS compares a string's summed length); `bgr_res.spice` is typed out by `bgr_res.tcl` |
| `layout/` | Magic Tcl scripts: `bgr_pnp`, `bgr_res`, `bgr_amp` assembled by `bgr_core`, then `bgr_bias`, `bgr_ptat`, `bgr_ctat`, and `bgr.tcl`, which places the four blocks' GDS, wires them and writes the macro's GDS and LEF (`make layout`); `draw.tcl`, the shared drawing helpers; `picture.py` draws `doc/bgr_core.png` and `doc/bgr.png` |
| `benches/` | plain ngspice decks, one per bench the rows name (`dips`, `pd`, `pd_leak` and `wake` for supply dips and power-down), and one for each drawn block's own row (`array.sp` for the core, `bgr_bias.sp`, `bgr_ptat.sp`, `bgr_ctat.sp`); the command benches `trim.tcl`, `model.tcl`, `codes.tcl` (the codes deck as eight ranges of codes at once) and `devices.tcl` (runs `headroom` and `pd_leak`, whose device lists it maps onto the extracted leaves by model and terminals); `ngspice.tcl`, their shared runner; `records.toml` holds the crossing corners and the benches run by make targets (plots, supply, schematic-only) |
| `model/` | `bgr.va`, the Verilog-A model (`make model`), and `fit.tcl`, the fit that the model bench uses |
| `trim/trim.tcl` | the production trim procedure: codes 0 and 255 at −40/27/125 °C → the code that zeroes the end-point slope |
| `scripts/` | the record targets: mismatch breakdown, crossings, start-up need, noise breakdown, the pnp unit candidates (`noise_units.tcl`), the model at every code (`model_codes.tcl`), the datasheet's curves and two records (`plots.py`); `readers.tcl`, their readers |
| `tests/` | tcltest: the trim procedure (`tests/trim`), every bench's measurements on known circuits (`tests/benches`), the record scripts' readers (`tests/scripts`), the model's fit and the compiled model against its equations (`tests/model`); inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | `bandgap.toml` (cells with their layouts, benches, the project's own rows, the start-up, bias-detector and R4 faults), `bgr.toml` (the whole macro: DRC, LVS, LEF, rows on its flat extraction, size goals, the untapped-vdd fault), `bgr_core.toml`, `bgr_bias.toml`, `bgr_ptat.toml`, `bgr_ctat.toml` (each drawn block alone), the locked limits' copy, `pending` |
| `doc/` | `datasheet.md` and its curves, `design_review.rst`, `failures.md`, `records.md`, `crossings.md`, the pictures of the core and the macro |
