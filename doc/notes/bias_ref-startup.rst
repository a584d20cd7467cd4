bias_ref start-up
=================

The start-up circuit senses ``ngate``. M8 and M9 are a stacked weak pull-up on
the ``startup`` node and M10 pulls the node down once ``ngate`` carries the
reference current. While ``ngate`` is low, ``startup`` rises and M11 pulls
``pgate`` down, which turns the PMOS mirror on and lifts the loop out of the
zero-current state. Once the reference runs, M10 holds ``startup`` within a
few millivolts of ground, M11 is off, and the only standing current is the
pull-up at about 50 nA.

Failure
-------

In a trial with M1 and M2 at 4 um length, ``ngate`` sat at 0.16 V and the
first sense device (2u/2u) could no longer hold ``startup`` down against a
single 0.15u/20u pull-up. The node rose to 0.35 V at 1.4 V supply, M11 drew
current out of ``pgate``, and the output current followed the supply from
1.8 uA to 4.2 uA between 0.9 V and 1.4 V. A leaking start-up device adds to
the mirror current directly, so it shows up as supply sensitivity rather than
as a failure to start.

Fix
---

M10 is now 8u/1u, well above the pull-up, and the pull-up is two 0.15u/30u
devices in series with their gates on ``ngate``, so its current also falls as
the reference comes up. M11 is 2 um long to keep its leakage small at 105 C.
With these sizes ``startup`` stays below 7 mV from 1.0 V to 1.4 V at the
typical and slow corners.

Verification
------------

Two testbenches run the reference at every corner and average its output
current once it has settled: ``bias_startup`` the 1 us ramp with the rings
running, and ``bias_release`` the release and the 1 ms ramp, each on a copy
of the reference.

.. list-table::
   :header-rows: 1

   * - Case
     - Supply
     - Load on ``ibias``
     - Figures
   * - 1 us ramp
     - 0 to vdd in 1 us through 10 Ohm
     - vco_pair, rings running
     - ``settle_us``, ``ibias_ua``
   * - release
     - vdd from the start, loop nodes held at their off values until the
       transient begins
     - vco_pair bias diode (2u/4u NMOS)
     - ``restart_us``, ``release_ua``
   * - 1 ms ramp
     - 0 to vdd in 1 ms through 10 Ohm
     - vco_pair bias diode
     - ``slow_ramp_ua``

``settle_us`` is the last instant outside 1 % of the mean over 20 us to
30 us. Each current must lie within 1.2 uA to 3.3 uA (the testbench gives the
reason for the range), because a reference held off by its own loop also
settles within 1 % of its final value. The released copy must start below
20 nA, so a hold that leaves the mirror on gets no figure.

The 1 us ramp alone does not show that the start-up branch works. In scratch
runs of the testbench with M11 deleted from the netlist, the 1 us ramp still
started the reference at the typical corner (2.04 uA, ``settle_us`` 1.79),
and at ss, -40 C and 1.08 V it reached 0.72 uA and was still rising at 30 us.
The released copy stayed off (0.15 uA and still rising at tt, 0.4 pA at ss),
so the release is the case that holds the start-up branch to its job. The
1 ms ramp started the reference in both of those runs (2.04 uA and 1.42 uA).
