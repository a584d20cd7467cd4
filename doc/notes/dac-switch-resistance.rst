dac switch resistance
=====================

Each DAC element is an rppd resistor of about 532 kOhm driven by an inverter
on vref (0.9 V) and ground. The design budget allows the inverter an
on-resistance of at most 0.1% of the element in either state, so that the
element current is set by the resistor alone.

Failure
-------

The first cut had a 2u PMOS and a 1u NMOS in the output inverter, both
0.13u long. The ``dac_mismatch`` testbench compares the drop across the
switch with the drop across the element at the control-node rest point.
Without mismatch it gave these shares, in percent of the element (at the
typical corner from the same deck with the old sizes in its cell netlist):

=============  ===========  ==========
Corner         PMOS (high)  NMOS (low)
=============  ===========  ==========
tt_1p20V_27C   0.283        0.231
ss_1p08V_m40C  0.311        0.250
ff_1p32V_105C  0.246        0.248
=============  ===========  ==========

The gate drive is only vref (0.9 V), and the on-resistance came out four to
six times what the annotation on the schematic gave. Both devices were two to
three times over the budget at every corner.

Fix
---

The PMOS is now 8u and the NMOS 3.5u wide. The first inverter, which drives
their gates, grew by the same factor (1.2u and 0.6u) so that the edge on
selb stays as fast as before. The resistor is unchanged.

Verification
------------

Each run is ``signoff sim signoff/huivcoadc.toml dac_mismatch --corner
CORNER``, without mismatch, and gives the larger share over the 30 elements:

=============  ===========  ==========
Corner         PMOS (high)  NMOS (low)
=============  ===========  ==========
tt_1p20V_27C   0.073        0.057
ss_1p08V_m40C  0.080        0.059
ff_1p32V_105C  0.065        0.065
=============  ===========  ==========

With 5 mismatch samples the largest share is 0.083% (ss_1p08V_m40C). The
error of an element differs by at most 0.005% between its two states, so
the switches add nothing visible to the element mismatch.

The larger gates load selb, and the control path from a DAC edge to the ring
current is the tightest figure of the VCO pair at ss. The ``vco_pair``
testbench was run with the new cell (``signoff sim signoff/huivcoadc.toml
vco_pair --corner CORNER``) and again with the old device sizes put back into
the cell netlist of the same run:

=============  ==================  =============  ============  ===========
Corner         ctrl_delay_ns old   new            b old         b new
=============  ==================  =============  ============  ===========
tt_1p20V_27C   42.07               41.93          1.0387        1.0399
ss_1p08V_m40C  48.54               48.29          0.9595        0.9606
=============  ==================  =============  ============  ===========

With the wider switches and the old first inverter the delay at ss was
48.69 ns, which is why the first inverter was scaled as well.

The PMOS was widened again to 10u for the crossing with ss MOS and bcs rppd
(note "dac crossings: switch share with the bcs rppd").
