Review findings and how they are closed
========================================

This is the project's one table of review findings: F1 to F12 from the review of the plan (the
shared design-review document, "design review of the plan"), the two start-up cases of the second
review of the plan, and FC1 to FC6 from the review of the first cut (the same document, "review of
the first cut").  Each row names the failing case, the fix, the test or run that shows it, and its
state.  "The CI run" is ``bash .ci/run`` in a clean clone of commit 45f563a, which runs ``signoff
run`` on ``signoff/bandgap.toml`` and ``signoff/bgr_core.toml`` (README, "Results"): the core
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
     - closed: trimmed box TC 4.1 to 4.6 ppm/°C at the three corners, extracted core (CI run)
   * - F2
     - output copies out of headroom at code 0, −40 °C, 1.71 V
     - Vref 1.000 V, cascoded copies under one cascode bias
     - own row ``copy_headroom`` (V_SD − V_DSsat of every output copy and cascode at code 0)
     - closed: least margin 35 mV at ss_cold (CI run); the CTAT master's low-voltage cascode is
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
     - closed: 58.7° at ff_hot, 61° at tt (CI run)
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
     - open: −0.22 to −0.32 mV at 125 °C over the corners and crossings, over its 0.2 mV budget;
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
     - closed: 59.8 dB at ss_cold, code 0, the worst (CI run)
   * - F10
     - the untrimmed σ budget
     - N = 24, every term carried
     - ``mc.vref_v``, 30 samples; ``make mc-breakdown``
     - closed: σ/mean 0.27 % (row 0.5 %), see FC1
   * - F11
     - a start-up budget from the output time constant alone
     - pre-charge of ao and of the CTAT capacitor
     - ``startup.t_settle_us`` at −40 and 125 °C
     - closed: ≤ 62 µs at every corner (row 100), ≤ 68 µs at the crossings (doc/crossings.md)
   * - F12
     - a trimmed-TC budget that did not close
     - bow ≤ 1.0 mV
     - own row ``curvature_bow``; ``trim.tc_box_ppm``
     - closed: bow 0.51 to 0.64 mV, trimmed TC ≤ 4.6 ppm/°C, extracted core (CI run)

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
     - closed: 0.27 % on the extracted core (CI run), 0.32 % in the schematic breakdown
   * - FC2
     - PSRR met by 0.26 dB at ss_cold, code 0
     - a separating run found the bias current moving 11.5 %/V; the β multiplier is cascoded
     - own row ``psrr_margin`` (56 dB) at every corner and code
     - closed: 59.8 dB worst (ss_cold, code 0)
   * - FC3
     - crossings never run
     - ``make crossings``
     - doc/crossings.md
     - closed: recorded, every row met there
   * - FC4
     - F6 leakage over its budget, its worst crossing not run
     - measured at every crossing: −0.30 mV at ff_highr, 125 °C; the worst is ss_cold's 125 °C run,
       −0.32 mV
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
     - ``make noise-breakdown``: the kit's pnp flicker noise of Q2 and Q3 is 92 % of the power before
       and 98 % after the redesign; the copies were 1.4 % before
     - doc/records.md
     - open (stretch, gates nothing): 70 µV; cutting it needs larger Q2 and Q3, a change of the
       array
