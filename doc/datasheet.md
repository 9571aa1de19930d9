# lirbandgap: 1.000 V trimmed bandgap reference for SKY130

lirbandgap is a hard macro that supplies 1.000 V to the reference buffers of a 12-bit ADC and
DAC. It runs from 1.71 to 1.98 V over −40 to 125 °C, draws about 10 µA and drives a 10 pF load.
The reference is current-mode: a PTAT current and a CTAT current are summed into one resistor, and
a dual-pair error amplifier adds a T·lnT term that cancels most of the pnp's curvature. An 8-bit
code on pins trims the temperature coefficient once in production. A pin `pd` powers the macro
down to leakage and drives vref to 0 V. The bias start-up releases only while a copy of the bias
current flows, so the reference comes back by itself after a supply dip.

The macro is drawn whole in Magic from the kit's device generators: the core (amplifier, pnp array,
resistors and trim switches), the bias, the PTAT loop's second stage and copies, and the CTAT
generator, placed and wired into one 315.7 × 376.6 µm block with its LEF abstract. Every figure
below is signed off on extracted netlists (capacitance only). There is no synthesised logic: the
trim bits are pins, buffered by transistor inverters in the core, so the macro has no digital
flow.

## Block diagram

    vdd ──┬──────────────┬───────────────────────┬──────────────────────────────┐
          │              │                       │                              │
     bgr_bias        bgr_ptat                bgr_ctat                           │
     cascoded β      NMOS CS (gate ao) →     5T LVT OTA (vb against vc) →       │
     multiplier +    LVT PMOS diode →        C_CT → NMOS CS → LVT PMOS diode →  │
     pull-down       degenerated, cascoded   degenerated, cascoded copies to    │
     start-up,       copies to va, vb, vref  vc, e3, vref                       │
     pd pin stage
          │ vbp vbc      ▲ao  │va │vb │vref      ▲vc,vb  │vc │e3 │vref          │
    ┌─────┴──────────────┴────┴───┴───┴──── bgr_core (drawn) ┴───┴───┴──────────┴───┐
    │ bgr_amp  pair 1 va↔vb, pair 2 e1↔e3: k = 5.5/13                                 │
    │ bgr_pnp  Q1 = 96, Q2 = 4, Q3 = 8 units (pnp_05v5_W0p68L0p68, 14×11 with dummies)  │
    │ bgr_res  R1 va→e1 · R2 vref→vss · R3 vc→n4 · R4 n4→vss (8 bits, t0..t7)          │
    └──────────────────────────────────────────────────────────────────────────────────┘

    I_P  = [V_T·ln 24 + k·(V_EB1 − V_EB3)]/R1        I_C = V_EB2/(R3 + R4(code))
    Vref = R2·(K_P·I_P + K_C·I_C)                     R4(code) = code · 1 kΩ
    K_P = 0.8284, K_C = 2.2488

![The drawn macro, 315.7 × 376.6 µm](bgr.png)

## Pins

| pin | direction | level | when left open |
|---|---|---|---|
| vdd | supply | 1.71 to 1.98 V | — |
| vss | ground | 0 V (also the pnp collectors and the substrate) | — |
| vref | output | 1.000 V nominal, about 400 kΩ source resistance (R2) | — |
| t0 … t7 | input | driven to vdd for a 1 and to vss for a 0; t0 is the LSB | reads 0 (a weak keeper holds it low from power-up) |
| pd | input | vdd: power-down; vss: running | reads 0, so the macro runs |

Each trim pin and pd drives the gates of one long-channel inverter and the drain of the keeper,
so a driven pin draws only leakage, and the keeper draws no static current in either state. The
inverter's switching level was not characterised; the model reads a pin above vdd/2 as a 1.

## Operating modes

| mode | pd | vref | supply current |
|---|---|---|---|
| running | vss or open | 1.000 V | about 10 µA |
| power-down | vdd | held at vss (a long-L NMOS) | leakage: 0.24 nA at tt, 36.0 nA at ff, 125 °C |

In power-down the bias mirrors' gates go to their rails, both loops' amplifier outputs go to vss
and the copies' gates to vdd, every start-up's pull-up chain is cut and its gate held low, and va,
vb, e3 and vref are pulled to vss. When pd falls the start-ups act as at power-up, from a steady
supply: Vref is within 1 % of its running value at most 79.4 µs later, whether pd was high
for 5 µs or for 1 ms. The off devices leak into the running circuit at 125 °C: the vref pull-down
moves Vref by at most 5.2 µV (ff_hot), all of them together by at most 17.4 µV (ff_hot), which
changes the end-point TC by less than 0.1 ppm/°C.

A supply dip is survived without a pin: after a 20 µs dip to 0, 0.4, 0.8 or 1.2 V (1 µs edges),
Vref is back within 1 % at most 61.6 µs after the supply returns, at every corner and at −40
and 125 °C. Vref can overshoot after a dip, to 1.39 V in the dips bench (the amplifiers leave
saturation as the supply returns).

## Layout and pins

The macro is 315.68 × 376.60 µm (0.119 mm², aspect 0.84). bgr_ctat (125 × 181 µm) and bgr_ptat
(125 × 122 µm) stand in a column at the left, the core (175 × 306 µm) at the bottom right, and
bgr_bias (310 × 65 µm) across the top. Between the column and the core a channel carries the vss
and vdd straps on metal4, to which every block's metal1 rails are tapped, and one metal3 track a
net, with vref between two vss shields down to its pin. A second channel under bgr_bias carries
the bias lines to the blocks. Metal5 is free, and metal4 is used only by the two straps and by the
MIM capacitors of bgr_ptat and bgr_ctat.

| pin | side | layer | position (µm, from the lower left) | width (µm) |
|---|---|---|---|---|
| vdd | top | metal4 | x = 128.3 to 129.9 | 1.6 |
| vss | bottom | metal4 | x = 126.2 to 127.8 | 1.6 |
| vref | bottom | metal3 | x = 131.3 to 131.7, between vss shields at x = 130.7 and 132.3 | 0.4 |
| t0 … t7 | bottom | metal2 | x = 160.43 + 10.7·k to 160.75 + 10.7·k for tk | 0.32 |
| pd | top | metal3 | x = 103.8 to 104.2 | 0.4 |

The LEF (build/layout/bgr.lef, `make layout`) gives the macro's size, these pins, and everything
else as obstruction.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.80 | 1.98 | V |
| junction temperature | −40 | 27 | 125 | °C |
| load on vref | | 10 | | pF (capacitive only; the loops are shown stable with 10 pF) |
| supply ramp | | 10 | | µs from 0 V (start-up is shown for this ramp) |

## Electrical characteristics

Unless stated otherwise the figures come from **the CI run of commit 2b3691d** (the run of 296e90f
printed the same figures): `signoff run
signoff/bandgap.toml` at the corners tt (tt, 1.8 V, 27 °C), ss_cold (ss, 1.71 V, −40 °C, high R and
C) and ff_hot (ff, 1.98 V, 125 °C, low R and C), with 30 fixed-seed mismatch samples at tt where a
row asks for them. Every block is the **extracted layout** (capacitance only), simulated leaf by
leaf; the rows of signoff/bgr.toml on the flat extraction of the whole macro, wiring between the
blocks included, agree within 0.1 mV and 0.1 dB (Vref 0.9984 V at tt, start-up at most 64.7 µs,
DC PSRR at least 58.0 dB at code 0 and 63.7 dB at code 255, supply current 9.96 µA and 0.24 nA in
power-down at tt). Minimum and maximum are over the corners, the temperatures and codes that each
row names, and the samples; typical is tt. Figures marked `make plots` come from the earlier runs
named in "Curves", with the core extracted and the other three blocks as schematics.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| Vref | 27 °C, code 128 | | 0.9984 | | V | run, tt |
| Vref | −40, 27 and 125 °C, code 128, every corner | 0.9956 | | 1.0011 | V | run |
| Vref spread before trim | 27 °C, code 128, 30 mismatch samples | | 0.283 (3σ 0.85), an estimate from 30 samples; its 95 % confidence range (chi-square, 29 degrees of freedom) is 0.23 to 0.38 (3σ up to 1.14) | | % σ/mean | run, tt |
| box TC at the procedure's code | −40 to 125 °C in 5 °C steps | 2.48 | 3.32 | 3.32 | ppm/°C | run (codes 137 to 138) |
| box TC before trim | code 128 | | 13.0 | | ppm/°C | `make plots`, tt |
| end-point TC at codes 0 and 255 | | | −241.8, +183.4 | | ppm/°C | run, tt |
| codes 0 and 255 bracket zero TC, by at least | every corner and mismatch sample | 154 | | | ppm/°C | run |
| TC step from one code to the next | all 255 steps, monotonic | 1.07 | | 1.81 | ppm/°C | run |
| bow about the end-point line | code 128, −40 to 125 °C | 0.25 | 0.27 | 0.37 | mV | run |
| DC PSRR | codes 0, 128 and 255 | 58.0 | 67.9 | | dB | run (typ at code 128) |
| Vref change over 1.71 to 1.98 V | code 128, −40, 27, 125 °C, every corner | 0.100 | 0.103 | 0.150 | mV | `make supply-sweep` |
| supply current | settled, code 128 | | 9.96 | | µA | run, tt only |
| supply current with every pin open | settled | | 10.32 | | µA | run, tt |
| supply current in power-down | pd high, from a transient | | 0.24 | 36.0 | nA | run (max at ff_hot) |
| Vref in power-down | | | | 0.56 | mV | run |
| wake-up, Vref within 1 % | after pd high for 5 µs or 1 ms, −40 and 125 °C | 56.5 | | 79.4 | µs | run |
| wake-up with mismatch | −40 °C, 30 samples at tt | | | 65.3 | µs | run |
| recovery from a supply dip, within 1 % | 20 µs to 0, 0.4, 0.8 or 1.2 V, −40 and 125 °C | 5.8 | | 61.6 | µs | run |
| output resistance | R2 at 27 °C | | 400 | | kΩ | model bench, tt |
| phase margin, PTAT loop | 10 pF on vref | 61.4 | 76.0 | | ° | run |
| phase margin, CTAT loop | 10 pF on vref | 58.1 | 61.0 | | ° | run |
| start-up, Vref within 1 % | after a 10 µs ramp, −40 and 125 °C | 45.7 | 58.0 | 64.8 | µs | run |
| start-up with mismatch | −40 °C, 30 samples at tt | 55.4 | | 57.9 | µs | run |
| Vref's peak during start-up | −40 and 125 °C | 1.18 | | 1.47 | V | run |
| bias start-up | after the ramp | 3.0 | 5.1 | 7.3 | µs | run |
| trim switch Ron over R_LSB | −40 and 125 °C | 0.033 | | 0.060 | | run |
| output noise, 0.1 to 10 Hz | .noise, 10 pF | | 9.1 | | µV rms | run, tt |
| output noise, 0.1 Hz to 1 MHz | .noise, 10 pF | | 167 | | µV rms | `make plots`, tt |
| model against transistors | −40 to 125 °C, codes 0, 128, 255 | | 0.24 | | mV | run, tt |

"Run" is the whole `signoff run` above. The make targets' runs are described in doc/records.md;
the model row compares the Verilog-A model with the extracted blocks.

## Trim guide

The code sets R4 = code · 1 kΩ at the bottom of the CTAT resistor, so a higher code lowers the CTAT
current and turns the end-point TC positive. At tt one LSB moves the end-point TC by about
+1.66 ppm/°C (from −241.8 ppm/°C at code 0 to +183.4 ppm/°C at code 255, the CI run of commit
2b3691d) and Vref at 27 °C by about −0.58 mV (1.083 V at code 0, 0.936 V at code 255; `make plots`
at commit 7acf676, the core extracted and the other blocks as schematics). The TC step is
monotonic in the code at every corner (largest step 1.81 ppm/°C). An untrimmed part at code 128
has a box TC of about 13 ppm/°C at tt (`make plots`, the same run).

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

With the procedure's code the box TC is 3.32 ppm/°C at tt (code 138) and at most 3.32 ppm/°C over
the corners (the CI run of commit 2b3691d). Over 30 mismatch samples at tt the procedure was last
recorded on the previous pnp array (`make trim-mismatch` at commit ae290d3: every sample within
10 ppm/°C, the worst at 4.97 ppm/°C, doc/records.md); it was not repeated on the present array.

## Integration notes

- **Load.** vref is the top of R2 (400 kΩ) fed by current copies, so it must see a high-impedance
  input such as a buffer's gate. A resistive load of R_L lowers Vref by the factor R_L/(R_L + 400 kΩ).
  The phase margins and the start-up are shown with 10 pF; the output pole is 1/(2π·400 kΩ·C_L),
  40 kHz with 10 pF, which also filters the wideband noise.
- **Decoupling.** Neither loop passes through vref, but stability and start-up were simulated with
  10 pF only, so a larger load is not characterised. The DC PSRR is at least 58.0 dB, and the
  rejection falls to about 23 dB near 60 kHz with the bias, PTAT and CTAT blocks as schematics
  (doc/psrr.png, tt); the drawn macro rejects less there, so the supply should be quiet at those
  frequencies.
- **Start-up.** From a 10 µs ramp of vdd, Vref is within 1 % of its final value at most 64.8 µs
  after the ramp. Vref overshoots during start-up, most at 125 °C:

  | corner | peak at −40 °C | peak at 125 °C |
  |---|---|---|
  | tt | 1.27 V | 1.42 V |
  | ss_cold | 1.18 V | 1.37 V |
  | ff_hot | 1.30 V | 1.47 V |

  A buffer that follows vref must tolerate 1.47 V for about 30 µs (doc/startup.png), and a
  converter should wait 100 µs after power-up, after pd falls or after a supply dip before it uses
  the reference. After a dip the overshoot can reach 1.39 V (dips bench).
- **Power-down.** Drive pd from the macro's own supply. vref is held at vss in power-down, so a
  buffer sees a defined 0 V.
- **Trim pins.** Tie each pin to vdd or vss, or drive it from the macro's own supply. An open pin
  reads 0.

## Curves

All at tt with 10 pF on vref, from `make plots` at commit 7acf676 (the curves of Vref against
supply from `make supply-sweep` at commit f8d33c0, the same netlists). These runs had the core
extracted and the bias, PTAT and CTAT blocks as schematics; they were not repeated with every
block drawn.

![Vref against temperature at codes 0, 128, 255 and the procedure's code 132](vref_temp.png)

![End-point TC against code](tc_code.png)

![PSRR against frequency, code 128](psrr.png)

![Start-up from a 10 µs supply ramp at −40 and 125 °C](startup.png)

![Output noise density](noise.png)

![Vref against supply at three corners and temperatures (make supply-sweep)](vref_supply.png)

## Delivered views

| view | file | built by |
|---|---|---|
| schematic netlists | spice/*.spice (spice/bgr_res.spice typed out by spice/bgr_res.tcl) | written in the project; `tclsh spice/bgr_res.tcl > spice/bgr_res.spice` |
| layout of the macro and of each block | build/layout/bgr.gds (the macro), bgr_core.gds, bgr_bias.gds, bgr_ptat.gds, bgr_ctat.gds, from layout/*.tcl | `make layout` |
| abstract | build/layout/bgr.lef (size, pins, obstruction), written by Magic with the macro's GDS | `make layout` |
| extracted netlists | build/extracted/CELL.spice (capacitance only, after LVS), for the macro flat or any block | `signoff extract signoff/bgr.toml bgr`, or the block's own configuration |
| behavioural model | model/bgr.va, compiled to build/model/bgr.osdi | `make model` |
| fitted model card | bgr_model.card in the model bench's run folder, one for each corner | `make bench B=model` or `make model-codes` |
| trim procedure | trim/trim.tcl | used as it is (tclsh) |
| this datasheet's curves and pictures | doc/*.png | `make plots`, `make supply-sweep`, `make picture` |

The model is static in time: Vref against temperature, code and supply, the supply current, and
the output resistance R2, so that a capacitive load settles as on transistors. Its ports are vdd,
vss, vref, t0 to t7 and pd (a pin above vdd/2 is a 1). With pd high its copies are off, vref sits
at 0 V on R2 and the supply carries the power-down leakage, a floor plus an exponential in
temperature fitted from transient runs of the whole reference at −40, 27 and 125 °C. Its parameters are fitted at each corner from
block simulations: the drawn pnp array's V_EB(T) at three currents, the resistor ratios and R4's
bit weights, the PTAT and CTAT copy ratios and the two amplifiers' offsets and k. The fit never
uses the whole reference's Vref(T). Below its `von` parameter (1.3 V, not fitted) the model's
output falls away smoothly. It has no start-up dynamics.

## What is not met or not built

From signoff/pending:

| item | figure | reason |
|---|---|---|
| switch leakage budget (not a row) | −0.24 to −0.34 mV at 125 °C, against 0.2 mV (CI run of commit 2b3691d) | the R4 switches' junction leakage; tc_monotonic is met at every corner |
| core area budget (not a row) | 53,542 µm² against 40,000 µm² | the drawn core; the bounding boxes of its three blocks alone cover 43,213 µm² |

The supply current budget (10 µA at tt) is met with every block drawn: 9.96 µA in the CI run of
commit 2b3691d (10.03 µA with the bias, PTAT and CTAT blocks as schematics). The macro's area
budget, 0.12 mm², is met at 0.119 mm².

The model agrees with the transistors within 0.24 mV at tt (row model_agreement), but its trimmed
box TC is not a substitute for the transistors' (doc/records.md, "The model at every corner and
code"). It was last run at ss_cold and ff_hot on the previous pnp array (`make model-codes`).
