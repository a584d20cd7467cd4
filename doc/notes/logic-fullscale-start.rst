Start from reset at full-scale input
====================================

What failed
-----------

With the extracted VCO pair, the -0.4 V level of top_dc at the typical
corner read a mean code of -64.97 instead of about -96, and at the slow
corner both full-scale levels read 0 for the whole run, with a control
excursion of 290 mV and 139 mV. The first ramp segment, which starts at
-FS, failed the same way (main_ramp 34 LSB).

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

Fix
---

- The ring model of the logic testbench stops when the drive starves it, as
  the transistor rings do. With the old logic it reproduced the fault: five
  start cases at +/-FS computed no sample.
- The sampling domain now leaves reset once both counters run or four clock
  cycles after reset at the latest. The DAC then moves the starved control
  node back and the ring restarts. Its counter joins at its own release.

The counter of the late ring loses the two tap edges that release it, so its
phase steps by one or two cycles once after the start, and the loop absorbs
the step. The testbench's check of the absolute ring phase reports this in
five start cases, which are listed misses; their lock and mean-code checks
pass.

Runs
----

``make test-logic``: 644 passed, 5 listed misses. ``signoff sim
signoff/huivcoadc.toml top_dc`` with the fixed logic: -95.34 and 95.06 at
tt, -95.69 and 95.91 at ss, -95.78 and 95.53 at ff, control excursion 32.84,
11.27 and 11.46 mV, and main_ramp 0.716 LSB at tt.
