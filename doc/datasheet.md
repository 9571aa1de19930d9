# lirbandgap: 1.000 V trimmed bandgap reference for SKY130

lirbandgap is a hard macro that supplies 1.000 V to the reference buffers of a 12-bit ADC and
DAC. It runs from 1.71 to 1.98 V over −40 to 125 °C, draws about 10 µA and drives a 10 pF load.
The reference is current-mode: a PTAT current and a CTAT current are summed into one resistor, and
a dual-pair error amplifier adds a T·lnT term that cancels most of the pnp's curvature. An 8-bit
code on pins trims the temperature coefficient once in production.

The core (amplifier, pnp array, resistors and trim switches) is drawn in Magic from the kit's
device generators and is signed off extracted. The bias, PTAT and CTAT blocks are hand-written
SPICE, simulated as schematics. There is no synthesised logic: the trim bits are pins, buffered
by transistor inverters in the core, so the macro has no digital flow.

## Block diagram

    vdd ──┬──────────────┬───────────────────────┬──────────────────────────────┐
          │              │                       │                              │
     bgr_bias        bgr_ptat                bgr_ctat                           │
     cascoded β      NMOS CS (gate ao) →     5T LVT OTA (vb against vc) →       │
     multiplier +    LVT PMOS diode →        C_CT → NMOS CS → LVT PMOS diode →  │
     pull-down       degenerated, cascoded   degenerated, cascoded copies to    │
     start-up        copies to va, vb, vref  vc, e3, vref                       │
          │ vbp vbc      ▲ao  │va │vb │vref      ▲vc,vb  │vc │e3 │vref          │
    ┌─────┴──────────────┴────┴───┴───┴──── bgr_core (drawn) ┴───┴───┴──────────┴───┐
    │ bgr_amp  pair 1 va↔vb, pair 2 e1↔e3: k = 3/13                                   │
    │ bgr_pnp  Q1 = 24 units on e1, Q2 on vb, Q3 on e3 (pnp_05v5_W3p40L3p40, 6×9 array) │
    │ bgr_res  R1 va→e1 · R2 vref→vss · R3 vc→n4 · R4 n4→vss (8 bits, t0..t7)          │
    └──────────────────────────────────────────────────────────────────────────────────┘

    I_P  = [V_T·ln 24 + k·(V_EB1 − V_EB3)]/R1        I_C = V_EB2/(R3 + R4(code))
    Vref = R2·(K_P·I_P + K_C·I_C)                     R4(code) = code · 1 kΩ

![The drawn core, 175 × 296 µm](bgr_core.png)

## Pins

| pin | direction | level | when left open |
|---|---|---|---|
| vdd | supply | 1.71 to 1.98 V | — |
| vss | ground | 0 V (also the pnp collectors and the substrate) | — |
| vref | output | 1.000 V nominal, about 400 kΩ source resistance (R2) | — |
| t0 … t7 | input | driven to vdd for a 1 and to vss for a 0; t0 is the LSB | reads 0 (a weak keeper holds it low from power-up) |

Each trim pin drives the gates of one long-channel inverter and the drain of the keeper, so a
driven pin draws only leakage, and the keeper draws no static current in either state. The
inverter's switching level was not characterised; the model reads a pin above vdd/2 as a 1.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.80 | 1.98 | V |
| junction temperature | −40 | 27 | 125 | °C |
| load on vref | | 10 | | pF (capacitive only; the loops are shown stable with 10 pF) |
| supply ramp | | 10 | | µs from 0 V (start-up is shown for this ramp) |

## Electrical characteristics

Unless stated otherwise the figures come from **the run of commit ae290d3**: `signoff run signoff/bandgap.toml` at the
corners tt (tt, 1.8 V, 27 °C), ss_cold (ss, 1.71 V, −40 °C, high R and C) and ff_hot (ff, 1.98 V,
125 °C, low R and C), with 30 fixed-seed mismatch samples at tt where a row asks for them. The core
is the **extracted layout** (capacitance only) and the bias, PTAT and CTAT blocks are **schematic**
in every figure of this table except the model rows. The release run at d5f354b and CI in a clean clone of
4f49064 gave the same figures. Minimum and maximum are over the corners,
the temperatures and codes that each row names, and the samples; typical is tt.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| Vref | 27 °C, code 128 | | 1.0001 | | V | run, tt |
| Vref | −40, 27 and 125 °C, code 128, every corner | 0.9970 | | 1.0028 | V | run |
| Vref spread before trim | 27 °C, code 128, 30 mismatch samples | | 0.27 (3σ 0.80) | | % σ/mean | run, tt |
| box TC at the procedure's code | −40 to 125 °C in 5 °C steps | 4.14 | 4.29 | 4.63 | ppm/°C | run |
| box TC at the procedure's code, mismatch | 30 samples at tt | 2.88 | 3.75 (median) | 4.97 | ppm/°C | `make trim-mismatch` |
| box TC before trim | code 128 | | 9.3 | | ppm/°C | `make plots`, tt |
| end-point TC at codes 0 and 255 | | | −230, +190.5 | | ppm/°C | `make plots`, tt |
| codes 0 and 255 bracket zero TC, by at least | every corner and mismatch sample | 164 | | | ppm/°C | run |
| TC step from one code to the next | all 255 steps, monotonic | 1.05 | 1.20 (smallest), 1.82 (largest) | 1.83 | ppm/°C | run |
| bow about the end-point line | code 128, −40 to 125 °C | 0.51 | 0.54 | 0.64 | mV | run |
| DC PSRR | codes 0, 128 and 255 | 59.8 | 65.5 to 68.3 | | dB | run |
| Vref change over 1.71 to 1.98 V | code 128, −40, 27, 125 °C, every corner | 0.104 | 0.112 | 0.154 | mV | `make supply-sweep` |
| supply current | settled, code 128 | | 9.60 | | µA | run, tt only |
| output resistance | R2 at 27 °C | | 400 | | kΩ | model bench, tt |
| phase margin, PTAT loop | 10 pF on vref | 55.3 | 71.0 | | ° | run |
| phase margin, CTAT loop | 10 pF on vref | 58.7 | 61.4 | | ° | run |
| start-up, Vref within 1 % | after a 10 µs ramp, −40 and 125 °C | 40.1 | 49.4 | 61.9 | µs | run |
| start-up with mismatch | −40 °C, 30 samples at tt | 48.4 | | 52.7 | µs | run |
| bias start-up | after the ramp | 2.3 | 4.6 | 6.3 | µs | run |
| trim switch Ron over R_LSB | −40 and 125 °C | 0.033 | | 0.060 | | run |
| output noise, 0.1 to 10 Hz | .noise, 10 pF | | 70.2 | | µV rms | run, tt |
| output noise, 0.1 Hz to 1 MHz | .noise, 10 pF | | 208 | | µV rms | `make plots`, tt |
| model against transistors | −40 to 125 °C, codes 0, 128, 255 | | 0.18 | 0.21 | mV | run (tt); `make model-codes` (ss_cold, ff_hot) |

"Run" is the whole `signoff run` above. The make targets' runs are described in doc/records.md
and use the same extracted core and schematic blocks; the model row compares the Verilog-A
model with them.

## Trim guide

The code sets R4 = code · 1 kΩ at the bottom of the CTAT resistor, so a higher code lowers the CTAT
current and turns the end-point TC positive. At tt one LSB moves the end-point TC by about
+1.65 ppm/°C (from −230 ppm/°C at code 0 to +190.5 ppm/°C at code 255) and Vref at 27 °C by about
−0.56 mV (1.080 V at code 0, 0.939 V at code 255). The TC step is monotonic in the code at every
corner (largest step 1.83 ppm/°C). An untrimmed part at code 128 has a box TC of about 9 ppm/°C
at tt.

The production procedure is `trim/trim.tcl`:

1. Set code 0 and read Vref at −40, 27 and 125 °C. Set code 255 and read Vref at the same three
   temperatures. Each reading is a settled value: the trim bench reads DC operating points, and
   the settling after a code change was not simulated.
2. Write the six readings into a text file, one `code temp_C vref_V` a line (blank lines and `#`
   comments are allowed).
3. Run `tclsh trim/trim.tcl -c0 888 FILE`. It prints `code = N` on its standard output and the two
   slopes on its standard error, and exits 0. Program N on t0 to t7.

The procedure fits the end-point slope S = V(125 °C) − V(−40 °C) as A + B/(c0 + code), with
c0 = (R3 + one switch Ron)/R_LSB = 888, a resistor ratio that holds at every corner, solves S = 0,
rounds and clamps to 0 … 255. It stops with a non-zero exit and one of these messages, and then
no code may be programmed:

| message (after `trim:`) | cause |
|---|---|
| codes 0 and 255 do not bracket zero: … | S(0) and S(255) have one sign: the part cannot be trimmed |
| slope is zero at both codes 0 and 255 … | the readings do not depend on the code |
| missing reading: code C at T °C; missing readings for code C | a reading is absent |
| FILE line N: expected "code temp vref" …; code is not an integer; code C outside 0..255; temperature is not a number; vref is not a number | a garbled line |
| FILE line N: duplicate reading for code C … | the same code and temperature twice |
| V(27 °C) at code C is not positive … | a dead or unpowered part |
| FILE: no readings; cannot read "FILE" | an empty or missing file |
| c0 must be a positive finite number … | a wrong -c0 argument |

With the procedure's code the box TC is 4.3 ppm/°C at tt (code 132) and at most 4.63 ppm/°C over
the corners (the run of commit ae290d3). Applied to each of 30 mismatch samples at tt it picks codes 121 to 147 and
every sample meets 10 ppm/°C, the worst at 4.97 ppm/°C (`make trim-mismatch`, doc/records.md).

## Integration notes

- **Load.** vref is the top of R2 (400 kΩ) fed by current copies, so it must see a high-impedance
  input such as a buffer's gate. A resistive load of R_L lowers Vref by the factor R_L/(R_L + 400 kΩ).
  The phase margins and the start-up are shown with 10 pF; the output pole is 1/(2π·400 kΩ·C_L),
  40 kHz with 10 pF, which also filters the wideband noise.
- **Decoupling.** Neither loop passes through vref, but stability and start-up were simulated with
  10 pF only, so a larger load is not characterised. The DC PSRR is at least 59.8 dB, and the
  rejection falls to about 23 dB near 60 kHz (doc/psrr.png, tt), so the supply should be quiet at
  those frequencies.
- **Start-up.** From a 10 µs ramp of vdd, Vref is within 1 % of its final value at most 61.9 µs
  after the ramp (ss_cold, −40 °C). Vref overshoots to about 1.35 V at 125 °C and 1.16 V at −40 °C
  during start-up at tt (doc/startup.png), so a buffer that follows it must tolerate 1.4 V for about
  30 µs, and a converter should wait 100 µs after power-up before it uses the reference.
- **Trim pins.** Tie each pin to vdd or vss, or drive it from the macro's own supply. An open pin
  reads 0.

## Curves

All at tt on the extracted core with 10 pF on vref, from `make plots` at commit ae290d3.

![Vref against temperature at codes 0, 128, 255 and the procedure's code 132](vref_temp.png)

![End-point TC against code](tc_code.png)

![PSRR against frequency, code 128](psrr.png)

![Start-up from a 10 µs supply ramp at −40 and 125 °C](startup.png)

![Output noise density](noise.png)

![Vref against supply at three corners and temperatures (make supply-sweep)](vref_supply.png)

## Delivered views

| view | file | built by |
|---|---|---|
| schematic netlists | spice/*.spice (spice/bgr_res.spice typed out by spice/bgr_res.tcl) | hand-written; `tclsh spice/bgr_res.tcl > spice/bgr_res.spice` |
| layout of the core | build/layout/bgr_core.gds from layout/*.tcl | `make layout` |
| extracted core | build/extracted/bgr_core.spice (capacitance only, after LVS) | `signoff extract signoff/bgr_core.toml bgr_core` |
| behavioural model | model/bgr.va, compiled to build/model/bgr.osdi | `make model` |
| fitted model card | bgr_model.card in the model bench's run folder, one for each corner | `make bench B=model` or `make model-codes` |
| trim procedure | trim/trim.tcl | used as it is (tclsh) |
| this datasheet's curves | doc/*.png | `make plots`, `make supply-sweep`, `make picture` |

The model is static in time: Vref against temperature, code and supply, the supply current, and
the output resistance R2, so that a capacitive load settles as on transistors. Its ports are vdd,
vss, vref and t0 to t7 (a pin above vdd/2 is a 1). Its parameters are fitted at each corner from
block simulations: the drawn pnp array's V_EB(T) at three currents, the resistor ratios and R4's
bit weights, the PTAT and CTAT copy ratios and the two amplifiers' offsets and k. The fit never
uses the whole reference's Vref(T). Below its `von` parameter (1.3 V, not fitted) the model's
output falls away smoothly. It has no start-up dynamics.

## What is not met or not built

From signoff/pending:

| item | figure | reason |
|---|---|---|
| noise_stretch (stretch row, gates nothing) | 70.2 µV rms from 0.1 to 10 Hz at tt, against 30 µV | 98.5 % of the power is the kit's pnp flicker noise of Q2 and Q3; a larger array is needed |
| switch leakage budget (not a row) | −0.22 to −0.32 mV at 125 °C, against 0.2 mV | the R4 switches' junction leakage; tc_monotonic is met at every corner |
| core area budget (not a row) | 51,792 µm² against 40,000 µm² | the drawn core as placed and routed |

The model agrees with the transistors within 0.18 mV at tt (row model_agreement) and within
0.21 mV at ss_cold and ff_hot (recorded), but its trimmed box TC is not a substitute for the
transistors' (doc/records.md, "The model at every corner and code").
