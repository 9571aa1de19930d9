# The project's review table (findings F1 to F12)

The findings are those of the plan's design review (shared design-review document, "design review of
the plan", table F1–F12); the fixes are in the architecture. This table names, for each, the test or
run of this project that shows it, and its state. "The CI run" is `signoff run signoff/bandgap.toml`
in CI's clean clone, on the schematic at tt, ss_cold and ff_hot (the README's results table);
"tests" is `make test`.

| id | finding (short) | shown by | state |
|---|---|---|---|
| F1 | trim fit on TC instead of the slope S | tcltest pick-2.1 to pick-2.8 in tests/trim/trim.test (an (a+b·g)/(c+d·g) curve: the procedure picks 127 where TC-linear fits pick 118 or 132); `trim.tc_box_ppm` in the CI run | closed: tests pass; trimmed box TC 2.1–3.7 ppm/°C over the three corners (schematic) |
| F2 | output copies out of headroom at code 0 | nominal Vref 1.000 V, LVT cascoded copies; `bracket` and `psrr` at ss_cold code 0 in the CI run | closed on the schematic: codes 0/255 bracket at every corner and sample; psrr 50.3 dB at ss_cold code 0 (thin margin, see F9) |
| F3 | standard-Vt inputs too high at ss, −40 °C | pfet_01v8_lvt inputs, wells at their tails; `headroom.tail_vsd_mv` | closed: 226 mV at ss_cold (row: ≥ 150) |
| F4 | CTAT capacitor across a non-inverting path | C_CT from the OTA output to vss (spice/bgr_ctat.spice; no capacitor between oc and gc or across the copies); `stab.pm_ctat_deg` | closed: PM 77–78° at the three corners; loop broken between vcd and vc |
| F5 | compensation ignored the large copies | `stab.pm_ptat_deg`, `stab.pm_ctat_deg`, UGF printed | closed on the schematic: PM ≥ 71° (ff_hot) with C_C 8 pF and C_CT 25 pF (33 pF of the 60 pF budget) |
| F6 | R4 switch leakage at ff, 125 °C | `ron.leak_err_mv`, `codes.tc_step_min_ppm` | open: leak_err_mv −0.74 mV at tt, 125 °C (budget 0.2 mV); junction leakage of the 60/0.5 switches (doc/failures.md, entry 10); listed in signoff/pending |
| F7 | Ron budget at the wrong corner | `ron.ron_ratio_max` at −40 and 125 °C every corner | closed on the schematic at the three corners: worst 0.048 (row 0.1); the ss/low-R crossing is not run yet (pending: crossings) |
| F8 | floating or mid-level trim pin | `idd.idd_float_ua`, `vref.vref_float_v` | closed for the open pin: the pin reads 0 (Vref = code 0 value), idd 9.4 µA; a pin held at mid-level is not simulated yet |
| F9 | PSRR from copies outside the loops | `psrr.psrr_db` at codes 0, 128, 255 | met, thin: 50.3 dB at ss_cold code 0 (row 50, budget 60 not met); L = 4 µm cascodes (doc/failures.md, entries 5 and 12) |
| F10 | untrimmed σ budget | `mc.vref_v`, 30 samples | open: σ/mean 1.05 % (row 0.5 %); listed in signoff/pending |
| F11 | start-up budget | `startup.t_settle_us` at −40 and 125 °C, `startup.t_settle_off_us` | closed on the schematic: ≤ 54 µs (row 100), ≤ 54 µs with 3σ offsets towards off |
| F12 | trimmed-TC budget | `trim.tc_box_ppm`, `curvature.bow_mv` | closed on the schematic: bow 0.31–0.55 mV over the corners (row curvature_bow ≤ 1.0); trimmed 2.1–3.7 ppm/°C; the extracted core is not drawn yet |
