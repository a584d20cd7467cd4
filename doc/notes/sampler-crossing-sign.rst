sampler crossings: wrong sign at high supply and cold
=====================================================

The bypass devices M4 and M5 (0.15u/10u, gate on vdd) discharge xp and xn
at every common mode, so that a 1 mV decision at 0.25 vdd and ss resolves at
all. The note "sampler latch memory" tells why they are there.

Failure
-------

At ``ss_1p32V_m40C`` the ``sampler`` testbench counted two wrong cycles
(``wrong_cycles = 2``, ``decision_ns = 1000``). Both 1 mV cycles at 0.25 vdd
(0.33 V) ended with q on the wrong rail. Every other common mode resolved in
5.6 ns or less, and every other crossing resolved every cycle.

Cause
-----

The sampler inverts the sign of a small input there, and carries no memory
of the previous cycle. A copy of the testbench at 0.25 vdd alone applied
100 mV, then +1, -1, -1, +1, -5, +5, -20, +20, -1 and +1 mV, one a clock
cycle. q was right for 100 mV and for 5 and 20 mV of either sign, and wrong
for every 1 mV cycle, whatever the sign of the cycle before.

The bypass devices set it. With their gates on vdd they conduct far more at
1.32 V than at 1.08 V, while the input pair at 0.33 V and -40 C is deep in
weak inversion. The pair's share of the discharge current, and with it the
current difference that 1 mV makes, becomes small enough for an opposite
charge term to win. Two trials on copies of the netlist, with the sampler
under test changed and the 21 others left as they are, separate the causes:

=======================================================  ==================
Trial                                                    1 mV cycles
=======================================================  ==================
as drawn                                                 all wrong
M4 and M5 gates on a separate 1.08 V source              all right
kick compensation M14 and M15 removed                    all wrong
=======================================================  ==================

The trials do not isolate which charge term of the pair flips the sign. The
note "sampler latch memory" records the same wrong sign with a starved tail,
where the input-dependent gate capacitance of the pair outweighed the
current difference.

Proposed fix
------------

Bias the gates of M4 and M5 from a level that does not follow the supply,
for example a diode-connected NMOS fed from a copy of the reference current
and shared by the 22 samplers, sized to give the bypass current that the
devices carry now at 1.08 V. The decision at 0.25 vdd must then be checked
again at ``ss_1p08V_m40C`` and ``ss_1p08V_m40C_passives_bcs``, where it is
slowest (10.45 ns and 13.17 ns), and the kick at every corner. A longer
bypass device alone would also weaken the bypass at 1.08 V, where the
0.25 vdd decision needs it.

The fix is not applied, and ``ss_1p32V_m40C`` misses the decision budget.

Runs
----

- ``signoff sim benches/crossings.toml sampler --corner ss_1p32V_m40C``
- the sequence and the two trials, on copies of that run's deck at the same
  corner (each 5.7 us with 22 samplers)
