Cases from the second review of the plan (issue 4)
===================================================

Each case below was found by reading the plan; each held for the plan and is now a row of the
project's own configuration (``signoff/bandgap.toml``, section "The project's own rows").

1. A core that never starts could pass the start-up row
-------------------------------------------------------

The start-up row measured settling "to its final value" and took the final value from the transient
itself, so a core stuck at zero current or at a wrong level would settle to that level and pass.  It
held: the first start-up deck even took its reference from an operating point with the supply at
0 V (doc/failures.md, entry 8).  The startup bench now holds the transient to the running operating
point at the same corner, temperature and code: ``t_settle_us`` counts until Vref stays within 1 % of
that point and prints the run's length when it never does; the rows ``startup_end_level`` (end of
run within 1 % of the operating point) and ``startup_dc_level`` (the operating point within
0.95–1.05 V) fail a core that ends anywhere else.  State: fixed.

2. Start-up judged only without offsets
---------------------------------------

Without mismatch both input pairs balance and the core starts by itself, so a start-up circuit that
releases too early, or does nothing, goes unseen.  The core's start-up (``bgr_ptat``) now stays on
until ``vb`` shows that Q2 conducts, and while on it also ties the amplifier's output to a replica of
its running level.  The startup bench runs the start-up a second time with both pairs' output-side inputs
made narrower from the bench (3-sigma offsets towards off: 1.6 mV on pair 1, 3 mV on pair 2, at
-40 °C); the rows ``startup_offset`` (100 µs) and ``startup_offset_end_level`` hold it.  State:
fixed.  One finding went the other way: with the core's start-up switched off by hand (not
committed), the core still started at tt, -40 °C, from a 10 µs and from a 1 ms ramp, with pair-1
width skews up to 0.6 (far beyond 3 sigma), so these runs do not yet show a case that only the
start-up ends.  The planted fault "core start-up pull-down too weak" needs such a case and is not
built yet (signoff/pending: fault-core-startup).
