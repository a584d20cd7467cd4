Start from reset at full-scale input
====================================

What failed
-----------

With the extracted VCO pair, the -0.4 V level of top_dc at the typical
corner read a mean code of -64.97 instead of about -96, and at the slow
corner both full-scale levels read 0 for the whole run, with a control
excursion of 290 mV and 139 mV. The first ramp segment, which starts at
-FS, failed the same way (main_ramp 34 LSB).

Once that was mended, five start cases of the logic testbench at +/-FS
still showed the phase of the starved ring stepping back by one or two
cycles once after the start. The loop absorbed the step, and the lock and
mean-code checks of these cases passed.

Cause
-----

While reset is asserted the DAC holds c = 0, 7 elements high on the P side
and 8 on the N side, so at full-scale input one control node sits about
140 mV from its rest point. That is more than the ring's tuning range, so
that ring crawls (typical corner, one tap edge in three samples) or stops
(slow corner). The logic released its sampling domain only once both ring
counters had left reset, and a counter leaves reset on the edges of its own
tap. A stopped ring therefore kept the sampling domain, and with it the DAC,
in reset for ever. The schematic VCO pair had run just fast enough at the
typical corner to lock inside the 16 settling samples, which hid the fault.
The logic testbench did not show it, because its ring model never ran
slower than a quarter of the rest rate.

The step had two causes in the ring counter. The counter was held in reset
until its two-stage synchroniser had seen two rising tap edges, so the
starved ring, which restarts only after the sampling domain has started,
lost those two edges. A ring that stopped between its tap rising edge and
state 7 also read one cycle ahead while it stood still. Its last rising
edge came in reset and was not counted, but the pivotal selection takes
the falling copy plus one in states 0 to 6, which assumes that edge was
counted.

Fix
---

- The ring model of the logic testbench stops when the drive starves it, as
  the transistor rings do. With the old logic it reproduced the fault: five
  start cases at +/-FS computed no sample.
- The sampling domain leaves reset once both counters run or four clock
  cycles after reset at the latest. The DAC then moves the starved control
  node back and the ring restarts.
- The rising synchroniser stands in for the counter while it fills. Its
  stages read the Gray counts 0, 1 and 2, and the counter leaves reset at 2,
  so every rising edge after the release of rst_n is counted. The falling
  copy leaves reset with the first rising edge, half a cycle before its
  first copy. Both domains are still released by their own tap edges.
- Each tap level is synchronised into the clock domain. While a ring has
  made no tap edge since the release and its tap is high, the pivotal
  selection takes the falling copy without the step of one in states 0
  to 6. The flag falls at the first tap edge, and a stopped ring's tap does
  not move, so the synchronised level is exact when it is used.

The first stage of the rising synchroniser now also drives bit 0 of the
count. It can only go metastable on a tap edge that coincides with the
release of rst_n, and the clock domain reads it, like any counter bit, at
least five ring states after that edge.

Runs
----

``make test-logic``: 649 passed, 0 failed, no listed misses. With the new
synchroniser alone, four of the five start cases passed. The one at -FS
with a loop gain of 1.15 still stepped by one cycle, because its P ring had
stopped at state 2 with its tap high. With the tap level added, that case
raised the flag in its two samples before the ring restarted.

The logic bench around the model (``tclsh benches/logic.tcl``, run with the
committed model) gave failures = 0, reset_unknowns = 0 and
first_valid_sample = 11 with both the old and the new counter, and the
planted fault of the falling copy still gave failures = 41.

Earlier, ``signoff sim signoff/huivcoadc.toml top_dc`` with the logic that
started the sampling domain after four cycles gave -95.34 and 95.06 at tt,
-95.69 and 95.91 at ss, -95.78 and 95.53 at ff, control excursion 32.84,
11.27 and 11.46 mV, and main_ramp 0.716 LSB at tt. top_dc was not run again
with the new counter.
