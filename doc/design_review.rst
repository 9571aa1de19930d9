Review findings and how they are closed
========================================

This is the project's one table of review findings: F1 to F12 from the review of the plan (the
shared design-review document, "design review of the plan"), the two start-up cases of the second
review of the plan, FC1 to FC6 from the review of the first cut (the same document, "review of
the first cut"), and BO1 and R1 to R3 from the review of the signed-off state and of the modes.
Each row names the failing case, the fix, the test or run that shows it, and its state.  "The CI
run" is ``bash .ci/run`` in a clean clone of commit 824d984, which runs ``signoff run`` on
``signoff/bandgap.toml`` and ``signoff/bgr_core.toml`` (README, "Results"): the core
(amplifier, pnp array, R1 to R4 with the trim switches) is the extracted layout, with capacitance only, and the bias, PTAT and CTAT blocks are schematics.
"Tests" is ``make test``.  The records outside CI are in ``doc/records.md`` and
``doc/crossings.md``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - id
     - failing case
     - fix
     - shown by
     - state
   * - F1
     - a trim fit of the normalised TC, which is not linear in g = 1/(c0 + code)
     - fit the end-point slope S linearly in g and solve S = 0
     - tests pick-2.1 to pick-2.8 (tests/trim); ``trim.tc_box_ppm``
     - closed: trimmed box TC 2.71 to 4.55 ppm/°C at the three corners, extracted core (CI run)
   * - F2
     - output copies out of headroom at code 0, −40 °C, 1.71 V
     - Vref 1.000 V, cascoded copies under one cascode bias
     - own row ``copy_headroom`` (V_SD − V_DSsat of every output copy and cascode at code 0)
     - closed: least margin 23.0 mV at ss_cold (CI run); the CTAT master's low-voltage cascode is
       left out of the row, it leaves saturation at ff_hot by design and carries no ratio
   * - F3
     - standard-Vt inputs too high at ss, −40 °C
     - LVT inputs, wells at their tails
     - ``headroom.tail_vsd_mv`` (both tails)
     - closed: 285 mV at ss_cold (row 150)
   * - F4
     - the CTAT capacitor across a non-inverting path
     - C_CT from the OTA output to vss
     - ``stab.pm_ctat_deg``, loop broken between vcd and vc
     - closed: 57.9° at ff_hot, 60.7° at tt (CI run)
   * - F5
     - compensation that ignored the large copies
     - UGF below the other poles at ss, −40 °C; MIM ≤ 60 pF
     - ``stab.pm_ptat_deg``, ``stab.pm_ctat_deg``
     - closed: PTAT loop 55° at ff_hot with C_C = 12 pF and a 200 kΩ zero resistor, 37 pF of MIM
       in all
   * - F6
     - R4 switch leakage at ff, 125 °C
     - folded switches, budget Σ I_off·R_seg ≤ 0.2 mV
     - ``ron.leak_err_mv`` at its worst crossing (ff_highr_hot, doc/crossings.md)
     - open: −0.24 to −0.34 mV at 125 °C at the three corners (CI run), over its 0.2 mV budget;
       tc_monotonic is met at every corner, so the budget, not a row, is missed (signoff/pending:
       f6-leakage)
   * - F7
     - Ron budget at the wrong corner
     - budget at ss, 125 °C, 1.71 V, low R
     - ``ron.ron_ratio_max`` at −40 and 125 °C, every corner and the ss_lowr crossings
     - closed: worst 0.060 at the corners, 0.077 at ss_lowr, 125 °C (row 0.1)
   * - F8
     - a floating or mid-level trim pin
     - two inverters a bit, long-L first gate, a keeper to 0
     - ``idd.idd_float_ua``, ``vref.vref_float_v``
     - closed for the open pin (it reads 0); a pin held at mid-level is not simulated
   * - F9
     - PSRR of the copies outside both loops
     - one cascode bias, every copy at one V_SD
     - ``psrr.psrr_db`` at codes 0, 128, 255; own row ``psrr_margin`` (56 dB)
     - closed: 58.1 dB at ss_cold, code 0, the worst (CI run)
   * - F10
     - the untrimmed σ budget
     - N = 24, every term carried
     - ``mc.vref_v``, 30 samples; ``make mc-breakdown``
     - closed: σ/mean 0.323 % (row 0.5 %), see FC1 and R1
   * - F11
     - a start-up budget from the output time constant alone
     - pre-charge of ao and of the CTAT capacitor
     - ``startup.t_settle_us`` at −40 and 125 °C
     - closed: ≤ 61.9 µs at every corner (row 100, CI run); ≤ 68 µs at the crossings with the
       previous array (doc/crossings.md, not repeated)
   * - F12
     - a trimmed-TC budget that did not close
     - bow ≤ 1.0 mV
     - own row ``curvature_bow``; ``trim.tc_box_ppm``
     - closed: bow 0.28 to 0.46 mV, trimmed TC ≤ 4.55 ppm/°C, extracted core (CI run)

Second review of the plan: start-up
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - case
     - failing case
     - fix
     - shown by
     - state
   * - core never starts
     - the start-up row took its final value from the transient itself, so a core stuck at zero or
       at a wrong level passed (the first deck even took it at 0 V supply)
     - the startup bench holds the transient to the running operating point at the same corner,
       temperature and code
     - own rows ``startup_end_level`` and ``startup_dc_level``
     - closed
   * - start-up judged without offsets
     - with balanced pairs the core starts alone, so a start-up that releases early goes unseen
     - the core's start-up stays on until vb conducts; start-up is judged over mismatch
     - own rows ``startup_mismatch`` and ``startup_mismatch_end_level`` (30 samples at tt, −40 °C,
       in CI; at every crossing too, doc/crossings.md); the directed 3σ offsets towards off (bench ``startup_skew``) need the
       schematic's sizing parameters and run outside CI (doc/records.md)
     - closed

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - id
     - failing case
     - fix
     - shown by
     - state
   * - FC1
     - untrimmed spread 1.05 %: CTAT copies 0.84 %, PTAT copies 0.62 %, pair 1 0.29 %
     - degenerated 32/16 LVT copies, pair 1 and pair 2 at four times the area, LVT NMOS load,
       one 1.41/33.53 resistor unit
     - ``make mc-breakdown`` before and after (doc/records.md); ``mc.vref_v``
     - closed: 0.323 % on the extracted core (CI run) with the low-noise array and the copies'
       wider source resistors, 0.28 % in the schematic breakdown (doc/records.md, "Spread")
   * - FC2
     - PSRR met by 0.26 dB at ss_cold, code 0
     - a separating run found the bias current moving 11.5 %/V; the β multiplier is cascoded
     - own row ``psrr_margin`` (56 dB) at every corner and code
     - closed: 58.1 dB worst (ss_cold, code 0; CI run)
   * - FC3
     - crossings never run
     - ``make crossings``
     - doc/crossings.md
     - closed: recorded with the previous pnp array, every row met there; not repeated on the
       present array, power-down and dip benches
   * - FC4
     - F6 leakage over its budget, its worst crossing not run
     - measured at every crossing (previous array): −0.30 mV at ff_highr, 125 °C; the worst is
       ss_cold's 125 °C run, −0.32 mV then and −0.34 mV now (CI run)
     - ``ron.leak_err_mv`` (doc/crossings.md)
     - open, see F6
   * - FC5
     - the start-up fault had no case
     - ``make startup-need``: with the bias start-up removed the bias never starts at any corner or
       crossing; with the core start-up removed the core stays off at −40 °C everywhere.  Both are
       needed for operation, not speed.  The fault is planted on the core's: its detector on gp
     - ``[[fault]] core_startup_wrong_node`` in signoff/bandgap.toml, caught by the startup row
     - closed
   * - FC6
     - noise 2.5 times over its stretch row, blamed on the copies
     - ``make noise-breakdown``: the kit's pnp flicker noise of Q2 and Q3 was 92 % of the power before
       and 98 % after the redesign; the copies were 1.4 % before.  The array is now made of
       pnp_05v5_W0p68L0p68 units, whose flicker noise is far lower at the core's currents (see R1)
     - doc/records.md; ``make noise-units``; stretch row ``noise_stretch``
     - closed: 9.0 µV at tt (stretch limit 30 µV; CI run)

Review of the signed-off state and of the modes
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25 20

   * - id
     - failing case
     - fix
     - shown by
     - state
   * - BO1
     - a 20 µs supply dip to 0, 0.4 or 0.8 V (1 µs edges) at ss_cold, −40 °C, and to 0.4 V at tt
       and ss, 125 °C, left Vref at 0 V: vcn collapsed during the dip and isolated vbn, which kept
       0.49 V, and the bias detector was a gate on vbn, so the start-up never fired.  Reproduced by
       the dips bench before the fix (150 µs, the run's length, doc/failures.md 23)
     - the bias detector (mdet, gate on vbn) is in series with mdsn, a mirror of a copy of I_B, so
       the start-up releases only when vbn is up and a current flows (a copy alone released on
       the ramp before vcn was up, doc/failures.md 24).  The core's detector stays a gate on vb
       and the CTAT pre-charge's a gate on vcs (held by R3 + R4 to vss): the same dips recover,
       vb is pulled down by coupling during a deep dip, and in power-down vb is pulled to vss
     - bench ``dips``, own rows ``dip_recovery`` and ``dip_end_level`` at −40 and 125 °C at every
       corner; ``[[fault]] bias_detector_on_vbn`` (the detector back on vbn alone), caught by
       ``dip_recovery``
     - closed: worst recovery 56.8 µs (ss_cold, 125 °C), end error at most 0.005 % (CI run)
   * - R1
     - the low-noise unit (pnp_05v5_W0p68L0p68) has NF = 1.028 with tnf2 < 0: at k = 3/13 its bow
       is 2.7 mV and the trimmed TC about 17 ppm/°C (doc/failures.md 29)
     - 96, 4 and 8 W0p68L0p68 units for Q1, Q2 and Q3, pair 2's tail at 5.5 units (k = 5.5/13),
       chosen on the curvature and trim benches for tails of 3 to 6 units
     - ``make noise-units`` (doc/records.md, "The low-noise pnp array"); ``curvature_bow``,
       ``trim.tc_box_ppm``, ``noise_stretch``
     - closed: noise 9.0 µV at tt, bow 0.28 to 0.46 mV, trimmed TC 2.71 to 4.55 ppm/°C, spread
       0.323 % (CI run)
   * - R2
     - re-centring code 128 with R3 alone would lower c0 to about 700 and take the copies'
       margin at code 0, ss_cold
     - code 128 centred by the copy ratios (K_P = 0.8284, K_C = 2.2488), so R3, R4, R_LSB and
       c0 = 888 stay
     - own row ``copy_headroom`` at ss_cold; ``trim_bracket`` over 30 samples at every corner
     - closed: copy margin 23.0 mV at ss_cold, codes 0 and 255 bracket zero TC by 166 ppm/°C
       at least (CI run)
   * - R3
     - after power-down, charge held on vb would keep the core's detector on at wake-up
     - in power-down va, vb and e3 go to vss through 0.42/4 NMOS (e1 follows va through R1).
       Without them the three nodes fell to −0.5 V, not held at 0.65 V as expected: the tails fall
       to 0 V and take the pairs' gates with them (doc/failures.md 28)
     - bench ``wake``, own rows ``wake`` and ``wake_long`` (pd high 5 µs and 1 ms) at −40 and
       125 °C at every corner, ``wake_mismatch`` and ``wake_long_mismatch`` (30 samples at tt,
       −40 °C), ``wake_core_startup`` (su in bgr_ptat rises within 5 µs of pd's fall)
     - closed: wake-up at most 75.2 µs (ss_cold, 125 °C), su within 0.54 µs (CI run)
