Sign-off: time limits met under load
====================================

What failed
-----------

A clean clone of the converter passed ``bash .ci/run`` in 47 minutes on an
idle machine, and ended in SIGNOFF FAIL after 85 minutes when about 25
CPU-minutes of other work shared the machine: top_dc and top_ramp at tt met
their 60-minute limits, and bias_startup at tt its 30 minutes. The planted
bias fault was then refused, because its row failed without the fault too.

Cause
-----

``signoff run`` starts every bench at every corner at once. The
whole-converter benches started one ngspice process a level or ramp segment,
and each model bench three block decks, so about 60 simulations shared 8
cores, and each ran about three times slower than on an idle core. A level
that takes 542 s alone took 1839 s in the idle CI run and 3452 s in the
loaded one. The sign-off cost about 6 CPU-hours at those speeds: 15 levels
and 4 ramp segments of 26 us, the tuning decks of 21 model runs, and the
planted DAC fault, which ran model_sndr again at three corners and five
mismatch samples.

Fix
---

- Every ngspice run of the command benches takes one of as many simulation
  slots as the machine has cores (``top::start``, an flock on a file in
  ``$TMPDIR/huivcoadc_slots``). The whole-converter runs ask for a slot
  every second and the block decks every three seconds, so the long runs
  start first. No run is slowed by more runs than there are cores, and the
  benches wait in the queue instead.
- A DC level records 16 samples after its 20 settling samples instead of
  32 after 16, four periods of the steady 4-sample code pattern. A level is
  20 us instead of 26 us. No row loses a level, corner or sample.
- The planted DAC fault is aimed at the row sndr_typical of the project's
  own (model_sndr at tt without mismatch), one run instead of fifteen.
- The release from zero current and the 1 ms ramp of the bias reference
  moved from bias_startup into bias_release, which has no ring load, so
  the planted bias fault reruns a deck of a few seconds.
- The tuning table is taken with the VCO pair's control nodes driven
  through the resistance of the front end instead of through the DAC level,
  which leaves 120 static switch transistors out of every table deck.
- ``signoff run`` of both configurations runs side by side in ``.ci/run``.
- Every bench prints the analysis time of its simulations (``cpu_s``, and
  ``cpu_s_*`` for each run of a command bench), and ``.ci/run`` ends with
  the sum over every simulation of the run (``benches/lib/cpu_report.tcl``).

Tolerance and time-step settings were left alone: reltol 5e-3 already moves
a mean code by 0.28 LSB (design review item W3).

Runs
----

``bash .ci/run`` in a fresh clone of bd018e5, with an empty HOME and
nothing else on the machine, exited 0 after about 34 minutes with SIGNOFF
PASS in both configurations. The two sign-offs side by side took 2005 s,
and their 251 simulations 16141 s of analysis time (4.48 CPU-hours), against
about 6 CPU-hours before. The longest simulation took 551 s. The reviewed
plan allows 6 CPU-hours and aims at 4, so the aim is still missed, and the
whole converter (9577 s of levels and ramp segments) is what is left. A
clean clone of 9d78c9c, the same design with 16 settling samples, took
2150 s and 17778 s, because its levels cost more for the same iterations
(see ``cpu-per-level`` in ``signoff/pending``). A second clean clone, of
135b7fb, exited 0 after 32 minutes with the same figures in every row,
1909 s for the sign-offs and 15331 s of analysis time (4.26 CPU-hours).

Where the time goes
-------------------

The first 4 us of the zero level at tt, cut from the deck of the CI run of
135b7fb and run alone, took 71.8 s of analysis time over 11885 iterations.
Under ``perf record``, 57% of the samples fell in the PSP model's
evaluation, 15% in the ``pow``, ``log`` and ``exp`` calls it makes and 7% in
its Jacobian and right-hand side loads. The rppd model took about 1%, and
the sparse matrix factor and solve about 5%. The same 4 us with the 22
samplers replaced by capacitors took 27.8 s over 11173 iterations, so the
samplers are about 61% of a whole-converter run. The same deck with
denormal numbers flushed to zero took 67.2 s over the same iterations, so
slow floating-point paths do not explain ``cpu-per-level``.

The cost of a run is therefore the number of PSP transistors times the
iterations. A sampler has 27 transistors. It must decide at both crossing
common modes of the rings (0.2 and 0.73 of vdd), so it needs both input
pairs, their precharge and bypass devices, and a latch that holds the
decision through the next precharge. A smaller output latch would save two
to four transistors a sampler, under 10% of a level. The aim of 4
CPU-hours needs a cheaper sampler architecture, which the plan does not
have, so ``ci-time`` stays open with the figures of the last CI run.

Analysis time is not processor time
-----------------------------------

ngspice's "Total analysis time" is wall-clock time. Eight copies of that
4 us deck side by side took 57 to 64 s each, as one alone (64.6 s), but
sixteen copies side by side took 128 to 137 s each, while each used 71 s
of user time (``/usr/bin/time``). The deck benches that signoff starts at
every corner run outside the simulation slots, so while they run the
machine holds more simulations than cores, and the sum of the analysis
times counts the waiting as well. The CI run of 3a483ef, the circuit of
135b7fb with the front end's and the bias reference's configurations
beside it, summed 22924 s of analysis time (6.37 hours), with the same
ramp segments taking about 910 s against about 505 s in the run of 135b7fb.
``.ci/run`` therefore prints the busy time of every core during the
sign-offs, from the kernel's counters, as the sign-off's processor time,
and the sum of the analysis times only as the breakdown by simulation.
