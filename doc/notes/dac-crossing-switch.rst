dac crossings: switch share with the bcs rppd
=============================================

Failure
-------

At ``ss_1p08V_m40C_passives_bcs`` the ``dac_mismatch`` testbench gave a
PMOS switch drop of 0.0972 % of the element drop without mismatch, and
0.1008 %, 0.1004 % and 0.1006 % in samples 1, 3 and 4 of five, against the
design budget of 0.1 % of the element in either state. The NMOS share was at
most 0.077 %. At the other crossings the largest share was 0.083 %.

Cause
-----

The switch is an inverter on vref (0.9 V), so its gate drive does not follow
vdd and its resistance is highest for ss MOS at -40 C. The share is the
switch resistance over the element resistance, and the bcs rppd makes the
element 474 kOhm instead of 580 kOhm at ``ss_1p08V_m40C``. The share grows
by the same factor of 1.22 (0.080 % at the sign-off slow corner).

Proposed fix
------------

Widen the PMOS of the output inverter from 8u to 10u. That leaves about
20 % margin at this crossing, if the share falls with the width as it did
in the resize recorded in the note "dac switch resistance". The first
inverter and the control delay of the ``vco_pair`` testbench at the slow
corners must be checked again, because the larger gate loads selb.

The fix is not applied, and this crossing misses the switch budget by
0.001 %.

Runs
----

``signoff sim benches/crossings.toml dac_mismatch --corner
ss_1p08V_m40C_passives_bcs``, with and without ``--samples 5``.
