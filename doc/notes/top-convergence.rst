Whole-converter runs stopping on their time step
================================================

What failed
-----------

Whole-converter runs stopped with ``Timestep too small`` 300 to 640 ps
after an edge of the clock pin, at every corner and with every option set
that was tried (KLU or sparse, reltol from 1e-4 to 5e-3, Gear, trapezoidal
and backward Euler, other d_cosim delays, node shunts). Each change moved
the stop by microseconds and none removed it, so the benches were kept out
of the sign-off run for a while and a failed level was run again with other
settings.

How it was found
----------------

The shortest deck that stops is the -0.4 V level without XSPICE devices:
the logic, its bridges and d_cosim removed and the DAC selects held by
sources at c = -6 (13 elements high on the P side, 2 on the N side). It
stopped at 2.25059 us, the first buffered clock edge, after 18 CPU seconds,
with KLU and with the sparse solver alike, with "trouble with node vdd".

- With ``set ngdebug`` ngspice reports ``non-convergence, node vdd is nan``
  at every attempt down to a step of 2.5e-21 s. The whole solution is NaN,
  and vdd is named only because it is the first node of the matrix.
- Run under gdb with the invalid-operation trap of the FPU enabled a few
  seconds before the stop, the first NaN comes from a ``log`` of -2.53 inside
  the PSP 103 model (psp103.osdi) of bias_ref's M9.
- Recording the solution vector at every evaluation of that device shows
  the failing step: 272 ps from 2.25059 us, across the switching of the clock
  buffer. Newton's iterates overshoot down the buffer chain (stage1 to
  -0.81 V, stage3 to -1.12 V, the clock net to 1.77 V), then through the
  samplers' internal nodes (-1.6 V, then -2.3 V), and at the tenth iteration
  reach thousands of volts (vdd at 2326 V), where PSP's logarithm fails.
  PSP through OSDI has no voltage limiting that would hold the iterates back.
- After a failed step ngspice cuts the step by 8 and tries again. Built-in
  devices then predict their starting voltages from their state history,
  but OSDI devices read the solution vector left by the last Newton
  iteration (ngspice's OSDI load passes that vector as the previous
  solution, and neither the Newton loop nor the transient loop restores it).
  Every retry therefore starts from NaN, the step falls to its minimum and
  the run stops.

A single Newton failure is thus fatal in a deck of the kit's OSDI devices,
wherever it happens. It happened where the step control let a step grow
across the fastest event of the circuit: the clock buffer and 22 samplers
switching together. The step grew there because the clock pin had one 1 ns
ramp with breakpoints only at its ends. Tolerances, solvers and integration
methods changed where the step grew too far, which is why they only moved
the stop.

Fix
---

The clock pin source is a PWL whose every 1 ns edge is written as five
straight segments, and whose high level carries a corner every 0.4 ns for
16 ns after each rising edge, through the samplers' decision window
(``top::clock_points`` in the whole-converter script). Each corner is a
breakpoint, and ngspice starts the step after a breakpoint at a tenth of the
next interval, so no step across an edge exceeds about 100 ps and no step
in the decision window about 200 ps. The edge itself is still a 1 ns linear
ramp through 1 kOhm. A smooth clock source without breakpoints, tried
earlier, made the stops more frequent, as this cause predicts.

The decision window was added after a first version with segments on the
edges alone. With it all 15 levels at tt and ff and four at ss ran, but the
+0.2 V level at ss stopped at 20.7582 us, 8.2 ns after a rising edge, where
a slow sampler decision had let the step grow to the 2 ns maximum. The same
deck with the window breakpoints ran to the end (479 s).

Every whole-converter run uses one option set, stated once in the script
(``reltol=5e-3 klu xtrtol=7 chgtol=1e-16``). The retries with other
settings and the 10 GOhm node shunt are gone. The clock buffer and sampler
testbenches have the same segmented edges.

Runs
----

- The shortest deck ran past its stop to 8 us, and the committed -0.4 V level
  with the logic in d_cosim, which stopped at 3.75057 us when rerun here,
  ran to 14 us, both with segmented edges.
- ``signoff sim signoff/huivcoadc.toml top_dc`` at tt, ss and ff and
  ``top_ramp`` at tt, 19 ngspice processes side by side: every level and
  every ramp segment ran to the end with no time-step stop. The README has
  their figures.
- The clk_buf testbench stopped the same way at the crossing of ss MOS,
  -40 C and 1.32 V, and runs with the segmented edges (note "clk_buf
  crossings: time step at the first clock edge").

A Newton failure elsewhere would still be fatal, because the cause in
ngspice's OSDI restart is not removed. The breakpoints keep the step short
where the circuit switches fastest, which is where every stop was found.
