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

The clock pin source is a PWL whose every 1 ns edge is written as ten
straight segments (``top::clock_points`` in the whole-converter script).
Each corner is a breakpoint, and ngspice starts the step after a breakpoint
at a tenth of the next interval, so no step across an edge exceeds about
40 ps while the buffer and the samplers switch. The edge itself is still a
1 ns linear ramp through 1 kOhm. A smooth clock source without breakpoints,
tried earlier, made the stops more frequent, as this cause predicts.

Every whole-converter run uses one option set, stated once in the script
(``reltol=5e-3 klu xtrtol=7 chgtol=1e-16``). The retries with other
settings and the 10 GOhm node shunt are gone.

Runs
----

The shortest deck ran past its stop to 8 us (92 CPU seconds), and the
committed -0.4 V level with the logic in d_cosim, which had stopped at
3.75 us, ran to 14 us (190 CPU seconds), both with the segmented edge.
The results of the whole-converter benches with this fix are in the
README's tables, each with the run that made it.
