CPU time of a whole-converter run
=================================

What failed
-----------

The plan allows 8 CPU minutes for one whole-converter level of 36 us (supply
ramp, bias settling, 16 settling and 32 recorded samples) and about 100 CPU
minutes for all of CI, so that CI ends within 30 minutes on 8 cores. The
first level at the typical corner took 40 CPU minutes at the project's
default tolerance (reltol 1e-4), and 18 minutes at reltol 5e-3 with reset
released at 12 us.

Cause
-----

The converter holds about 900 PSP transistors, and the 22 samplers are 550 of
them. Every Newton iteration evaluates all of them. The 44 ring nodes, each
with two slow edges a cycle, hold the time step at its 2 ns maximum between
clock edges, and every clock edge and sampler decision needs short steps
(see the note on whole-converter runs stopping on their time step).

Fix
---

- The whole-converter decks run at reltol 5e-3 with the KLU solver. A level
  at reltol 1e-3 gave the same mean code within 0.07 LSB and the same
  control excursion within 0.01 mV (design review item W3).
- The bias settles within 1% in 1.6 us at the typical corner, so the clock
  starts at 1.5 us and reset is released at 2.1 us instead of 12 us. A level
  is now 26 us long.
- The five levels of a corner run side by side, one ngspice process each,
  and the ramp runs as four segments side by side, each from reset with its
  own settling.

Each level prints its analysis time (``cpu_s_*`` of top_dc and
``cpu_s_segment_*`` of top_ramp), and each run log ends with ngspice's
counts of time points and iterations.
