clk_buf crossings: time step at the first clock edge
====================================================

Failure
-------

At ``ss_1p32V_m40C`` the ``clk_buf`` testbench stopped with ``Timestep too
small; time = 2.00474e-07 ... trouble with node "clk_in"``, 0.47 ns into
the first edge of the clock pin, and printed no figure.

Cause
-----

It is the failure that the note "Whole-converter runs stopping on their time
step" describes. With ``set ngdebug`` ngspice reports ``non-convergence,
node clk_in is nan`` at every retry that it reports, so one Newton
failure of the kit's OSDI devices left the whole solution NaN. The step had
grown across the clock pin's 1 ns ramp, which has breakpoints only at its
ends, while the buffer and 22 samplers switched.

The stop is fragile. Copies of the deck cut to 400 ns stopped at the same
point as drawn, but ran through with the samplers removed, with the kick
compensation devices M14 and M15 removed from the samplers, at -39 C, with
``method=trap``, with ``reltol=1e-3`` and with a largest step of 0.2 ns.

Fix
---

The clock pin source of ``benches/clk_buf.sp`` writes each 1 ns edge as
five straight segments, as the whole-converter script does, and
``benches/sampler.sp`` has the same source with more corners through the
samplers' decision window. The clk_buf testbench then ran at
``ss_1p32V_m40C`` and gave a 77.0 ps rise, a 69.0 ps fall and a 0.443 ns
delay (``signoff sim benches/crossings.toml clk_buf --corner
ss_1p32V_m40C``).

Runs
----

``signoff sim benches/crossings.toml clk_buf --corner ss_1p32V_m40C``, and
copies of its deck in the variants above, each with the kit's
``.spiceinit`` beside it.
