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

Fix
---

The PMOS of the output inverter is 10u wide instead of 8u. The first
inverter grew by the same factor (1.4u and 0.7u) so that the edge on selb
keeps its speed. The NMOS and the resistor are unchanged.

Largest share over the 30 elements, in percent of the element, from
``signoff sim benches/crossings.toml dac_mismatch --corner CORNER`` and
``signoff sim signoff/huivcoadc.toml dac_mismatch --corner CORNER`` without
mismatch, and with ``--samples 5`` at the crossing:

================================  ===========  ==========  ================
Corner                            PMOS (high)  NMOS (low)  5 samples, worst
================================  ===========  ==========  ================
``tt_1p20V_27C``                  0.058        0.057
``ss_1p08V_m40C``                 0.064        0.059
``ff_1p32V_105C``                 0.052        0.066
``ss_1p08V_m40C_passives_bcs``    0.078        0.073       0.081
================================  ===========  ==========  ================

The larger gates load selb, which starts the control path of the VCO pair.
``signoff sim signoff/huivcoadc.toml vco_pair --corner ss_1p08V_m40C`` gave a
control delay of 48.98 ns with the 10u switch (49.0 ns with 8u), and the
crossing ``ss_1p32V_m40C`` 48.57 ns (48.6 ns), so the edge on selb is not
what sets that delay.
