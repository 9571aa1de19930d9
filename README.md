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

RESULTS_TABLE

## Set up and run

On a machine with the tools below (the project's own `.ci/run` installs the Debian packages):

    make vref     # the main bench: Vref over temperature at tt, and the curvature with and without the T·lnT term
    make test     # the project's tests (the production trim procedure, tcltest)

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
| `benches/` | plain ngspice decks, one per bench the rows name (`vref mc bracket codes psrr stab startup idd ron headroom noise`), `startup_off` and `curvature`; `trim.tcl` is the trim command bench |
| `trim/trim.tcl` | the production trim procedure: codes 0 and 255 at −40/27/125 °C → the code that zeroes the end-point slope |
| `tests/` | tcltest cases of the trim procedure; inputs in `tests/cases/` |
| `signoff/` | `bandgap.toml` (cells, benches, the project's own rows), the locked limits' copy, `pending` |
| `doc/` | `failures.md` (design failures, causes, fixes), `design-review.md` (F1–F12), `design_review.rst` (issue 4's cases) |
