vco_pair crossings: transconductor headroom at low supply and high temperature
==============================================================================

The vbp pair (MGp, MGn) takes its drain voltage from the feed diodes. Each
line sits at vdd less the drop across RFp or RFn and the source-gate voltage
of MFp or MFn, and the pair sources sit one gate-source voltage below the
control nodes, which rest at 0.536 V and 0.557 V at every corner.

Failure
-------

At ``ff_1p08V_105C`` the ``vco_pair`` testbench gave a loop gain of 0.590 on
the extracted layout and 0.479 on the schematic, against the budget of 0.85
to 1.15. The ``noise`` testbench gave 53.2 uVrms on the schematic against the
40 uVrms of the ``noise`` row, with a line gain of 1.61 V/V where the other
crossings gave 2.9 to 3.1 V/V.

Cause
-----

The vbp pair was in triode, with 57 mV and 39 mV across MGp and MGn against
a saturation voltage of about 0.15 V. Three things meet at this crossing.
The supply is low, the bias current is high (2.58 uA, so 62 uA in the vbp
tail), and the gate-source voltage of the pair is small at ff and 105 C,
which lifts its sources to 0.355 V. The 6.3u/0.7u feed diodes needed 0.59 V
at 30 uA and RFp dropped 78 mV, so the lines ended at 0.41 V and 0.40 V.

A second cause showed once the pair was out of triode. With the feeds and
units widened alone, the current that the pair delivers to the feed moved
only 10 % between 1.08 V and 1.32 V at ff and 105 C, but the loop gain moved
from 0.85 to 1.25. At 1.08 V and the fast corner current the 0.7u/0.5u PMOS
switch limits the stage current for part of each edge, so the ring
frequency follows the unit current less. Stronger switches restore it.

Fix
---

========================= ================= ===============================
Device                    Was               Is
========================= ================= ===============================
MSPp*, MSPn* (22 units)   2.1u/0.7u         5.25u/0.5u
MFp, MFn                  6.3u/0.7u         15.75u/0.5u, six fingers
MGp, MGn                  44u/0.5u          22u/0.5u
RGp, RGn                  rppd 1.2u         rppd 2.8u
MGXp, MGXn                11u/0.5u          22u/0.5u
MWPp*, MWPn* (22)         0.7u/0.5u         1.05u/0.5u
MWNp*, MWNn* (22)         0.4u/0.5u         0.6u/0.5u
========================= ================= ===============================

The feeds and units keep their 3:1 ratio of width and resistor, so the
mirror is unchanged, but at 0.5u and 2.5 times the width per length they
need about 0.16 V less from the supply at ``ff_1p08V_105C``. The narrower
pair sits lower by about 0.03 V at ff, and its lower gm, together with the longer degeneration,
brings the loop gain back into the budget after the wider units and
switches had raised it at every corner. The wider cross pair carries the same
6 uA on twice the gate area, which halves its flicker and pays for the
lower gain of the vbp path in the ``noise`` testbench. The gate area on each
control node falls from 27.5 to 22 um2, so the control path is faster.

On the extracted layout the pair now keeps 287 mV and 247 mV at
``ff_1p08V_105C`` (operating point of the ``noise`` deck), and the tail of
the vbp pair keeps 113 mV at ``ss_1p08V_m40C`` with both control nodes
30 mV below rest, against the 100 mV of the plan. The drawn pair has
5.5 um fingers, which sit about 30 mV lower than one wide finger, so the
schematic now gives every transconductor and feed device the number of
fingers that is drawn.

Results on the extracted layout:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rest frequency, MHz
     - b
     - Control delay, ns
     - Noise, uVrms
     - ibias, uA
   * - Budget or row
     - 3 to 6
     - 0.85 to 1.15
     - at most 50
     - at most 40
     - 1.2 to 3.3
   * - ``tt_1p20V_27C``
     - 4.27
     - 1.021
     - 41.0
     - 33.2
     - 2.037
   * - ``ss_1p08V_m40C``
     - 2.75
     - 0.884
     - 46.6
     - 30.0
     - 1.424
   * - ``ff_1p32V_105C``
     - 5.70
     - 1.100
     - 36.5
     - 37.3
     - 2.671
   * - ``ss_1p32V_m40C``
     - 2.65
     - 0.938
     - 46.1
     - 29.7
     - 1.444
   * - ``ff_1p08V_105C``
     - 6.02
     - 0.955
     - 36.8
     - 37.2
     - 2.582
   * - ``ff_1p32V_105C_passives_wcs``
     - 3.91
     - 0.833
     - 45.2
     - 37.5
     - 2.103
   * - ``ss_1p08V_m40C_passives_bcs``
     - 3.89
     - 1.185
     - 37.7
     - 29.6
     - 1.768

The first three rows are the sign-off corners and the others the crossings.
The ``vco_pair`` runs of the table had the input gates of the earlier
sampler on the ring nodes. With the gates of the sampler as it is now, the
same runs give rest frequencies of 4.29, 2.76 and 5.74 MHz and b of 1.027,
0.888 and 1.108 at tt, ss and ff, and the crossing figures of "Corner
crossings".
``bias_startup`` with the extracted pair as load settles in 1.63, 1.37 and
1.14 us at tt, ss and ff, with 2.037, 1.423 and 2.670 uA after the 1 us
ramp, the same as before. The loop gain and the noise row are met
at ``ff_1p08V_105C`` and at the three sign-off corners, and the control
path is 1.6 to 4.3 ns faster than before. The passive crossings stay outside the budget (see
the note "vco_pair crossings: loop gain against the passives").

The ``noise`` figure rose by about 3 uVrms at the sign-off corners (37.3
against 34.5 at ff). The loop gain is now reached with less transconductance
and more ring slope, so the mirror noise counts for more at the input. At ff
the transconductor gives 20.1 uVrms and the mirrors 30.9 uVrms in
``noise_contributors`` on the schematic, against budgets of 20 and 25 (20.3
and 27.0 before the change). The testbench also weighs the vbp and vbn lines equally.
That holds while both kinds of unit move their current by the same fraction
per line volt, but the wider PMOS units now move theirs by about 1.55 times
as much as the NMOS units (1.15 times before). Weighted by each unit's
degenerated gm over its current, the typical corner gave 32.1 uVrms
against 32.9 uVrms with equal weights (schematic, before the fingers were
matched).

Attempts
--------

Every attempt is one sizing on copies of the schematic decks that signoff
wrote (``--schematic``), with the operating point of the ``noise`` deck for
the headroom. Loop gains are from the ``vco_pair`` testbench, noise is the
largest ``vn_uvrms`` over the three sign-off corners and the four crossings
unless a corner is named. Unchanged devices keep their old sizes.

.. list-table::
   :header-rows: 1

   * - Sizing
     - MGp, MGn at ff, 1.08 V
     - b (ss, tt, ff, ff 1.08 V)
     - Noise
     - Outcome
   * - as before
     - 57, 39 mV
     - 0.961, 1.040, 1.062, 0.479
     - 53.2
     - the failure
   * - feeds and units 2 and 3 times wider at 0.7u
     - 149, 99 and 175, 124 mV
     - operating point only
     -
     - the feed runs into its threshold, too little
   * - feeds and units 4.2u/0.5u (A)
     - 180, 128 mV
     - 1.031, 1.163, 1.246, 0.850
     - 35.1
     - MGn below its 0.15 V saturation voltage, b spread 1.47 between the two ff supplies
   * - feeds and units 4.2u/0.35u
     - 204, 154 mV
     - ff 1.275, ff 1.08 V 0.908
     - 36.6 at ff
     - short units, same spread
   * - A with RF and RSP halved
     - 219, 175 mV
     - ff 1.329, ff 1.08 V 0.974
     - 38.2 at ff
     - less feed degeneration costs noise
   * - A with MGp, MGn 22u
     - 229, 181 mV
     - 0.978, 1.103, not run, not run
     - 38.5
     - transconductor flicker up
   * - A with both switches twice as wide (S)
     - 180, 128 mV
     - 1.129, 1.301, 1.405, 1.191
     -
     - the ring follows its current at 1.08 V, b too high
   * - A with only the PMOS or only the NMOS switch twice as wide
     - 180, 128 mV
     - ff 1.387 and 1.278, ff 1.08 V 1.109 and 0.948
     -
     - the PMOS switch is the limit
   * - A, S, MGp 22u, MGX 22u/1u, MD 3u/2u
     - 229, 181 mV
     - 1.004, 1.206, 1.313, 1.170
     - 29.8 at ff, 1.08 V
     - MD no longer matches the 1u NMOS units, rest frequency at ss fell to 2.57 MHz
   * - A, S, MGp 22u, MGX 22u/1u (F)
     - 229, 181 mV
     - 1.089, 1.254, 1.339, 1.178
     - 34.6 at ff and at ff, 1.08 V
     - b about 12 % too high
   * - F with RG 2.4u
     - 227, 184 mV
     - 0.977, 1.125, 1.201, 1.076
     - 37.0
     - b at ff at the edge
   * - F with RGX 10u
     - 229, 181 mV
     - ss 0.972, ff 1.209
     - 38.7 at ff, 1.08 V
     - costs more noise than RG
   * - F with RG 2.4u, switches 1.5 times wider
     - 227, 184 mV
     - 0.950, 1.095, 1.175, 0.984
     - 37.0
     -
   * - same, units 5.25u/0.5u, feeds 15.75u/0.5u
     - 244, 202 mV
     - 0.957, 1.105, 1.191, 1.001
     - 36.3
     -
   * - same, MGX 22u/0.5u
     - 244, 202 mV
     - 0.971, 1.124, 1.212, 1.021
     - 36.6
     - one unit size in the transconductor row
   * - same, RG 2.8u (kept)
     - 244, 203 mV
     - 0.944, 1.092, 1.177, 0.997
     - 37.4
     - centred in the budget
   * - units 5.25u, RG 2.4u, MGX left at 11u/0.5u
     - 244, 202 mV
     - not run
     - 40.6
     - misses the ``noise`` row

With the schematic fingers matched to the layout, the kept sizing gives
0.930 and a rest frequency of 2.90 MHz at ``ss_1p08V_m40C``.

Rest frequency at the slow corner
---------------------------------

The wider units raise the slow-corner rest frequency from 2.66 MHz to
2.75 MHz on the extracted layout, still below the plan's 3 MHz. The rest
frequency at ``ff_1p32V_105C`` is 5.70 MHz and at ``ff_1p08V_105C`` 6.02 MHz,
so the ring current cannot rise by the 9 % that the slow corner needs. The
ratio of 2.07 between the fast and slow corners comes from the reference
current, which runs from 1.42 uA to 2.67 uA, and the plan allows 2.0. A
reference current that spreads less over temperature would close this, and
would also narrow the loop gain, which follows the same spread through the
pair's gm over its current.

Runs
----

- ``signoff sim signoff/huivcoadc.toml vco_pair``, ``noise`` and
  ``bias_startup`` at the three sign-off corners
- ``signoff sim benches/crossings.toml vco_pair`` and ``noise`` at the four
  crossings
- the same ``vco_pair`` runs with ``--schematic``
- the attempts, on copies of those decks with the vco_pair subcircuit
  edited, and ``noise_contributors`` for the breakdown by device
