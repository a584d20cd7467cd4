clk_buf crossings: a power-up bump counted as an edge
=====================================================

Failure
-------

At ``ss_1p08V_m40C_passives_bcs`` the ``clk_buf`` testbench printed
``clk_rise_ps = 500100`` and ``clk_fall_ps = -499910``. The delay, high time
and current were normal.

Cause
-----

The clock net rises to 112.7 mV at 55.8 ns, while the supply ramps through
0.6 V with the clock pin low, and falls back. The rise and fall measures
count edges through 10 % of vdd (108 mV) from time zero, so they count this
bump as the first edge and pair the second real edge at one level with the
first or third at the other. The bump is harmless to the circuit, because
113 mV is far below any threshold. At the other crossings it stayed below
10 % of vdd.

Fix
---

The ``rise_time`` and ``fall_time`` measures of ``benches/clk_buf.sp`` start
after the supply ramp (``td=150n`` on trigger and target). With that change
and the segmented clock edges, this crossing gave 103.7 ps and 95.7 ps, against
114.8 ps and 105.5 ps at ``ss_1p08V_m40C`` (``signoff sim
benches/crossings.toml clk_buf --corner ss_1p08V_m40C_passives_bcs``).

Runs
----

``signoff sim benches/crossings.toml clk_buf --corner
ss_1p08V_m40C_passives_bcs``, and a copy of its deck that also measures the
clock net during the supply ramp.
