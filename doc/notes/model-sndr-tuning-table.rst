Model SNDR: limited by the tuning table
=======================================

The model's SNDR for the -6 dBFS tone is set by the error that the loop
leaves in band. The noise sources of the model (the front-end .noise figure
and the 15 uVrms ring jitter estimate) alone would allow about 72 dB.

Failure
-------

``model_sndr`` without mismatch gave 66.26 dB at tt_1p20V_27C, 61.97 dB at
ss_1p08V_m40C and 67.49 dB at ff_1p32V_105C (``signoff sim
signoff/huivcoadc.toml model_sndr --corner CORNER --samples 0``). The five
mismatch samples at ss_1p08V_m40C gave 60.83 to 62.64 dB. The row sndr
(60 dB) holds with less than 1 dB to spare at ss, and the stretch row
(70 dB) is missed at every corner.

Cause
-----

With its noise turned off the model still gave 67.3 dB at tt. With a
straight tuning table and otherwise the same extracted parameters, the
in-band error fell by 25.6 dB (about 93 dB SNDR). So the error comes from
the shape of the table. The slope of ``fp - fn`` is 1.485 MHz a coarse step
between the two table points next to rest and 1.41 MHz in the segments
beyond them at tt, and the table is more curved at ss, where the loop gain
is also lowest (0.885). The table holds eight points, 43 mV apart, one at
each coarse code, and the model interpolates it linearly. With a -6 dBFS
tone the control voltage crosses the kinks at +/-21.5 mV, so how much of the
error is the real compression of the transconductor and how much the kinks
of the interpolation is not yet known.

Attempts
--------

1. Three more table points near rest, at vd of about -43, 0 and +43 mV
   (inputs of +/-33.4 mV at codes 0 and -1 in the rest deck), with the test
   points of ``model_kvco`` moved to about -11 and -32 mV and their input
   step cut to 12.5 mV so that they stay between table points. The model's
   SNDR without mismatch rose from 66.26 to 68.73 dB at tt_1p20V_27C and
   from 61.97 to 66.40 dB at ss_1p08V_m40C, so much of the error was the
   kinks of the interpolation. But model_kvco then missed its row at
   ss_1p08V_m40C with 3.565 %, because a chord across a 21.5 mV segment no
   longer follows the curved transistor table closely enough at the shorter
   step. The change was not adopted (runs in ``signoff sim`` at tt and ss,
   ``--samples 0``).

2. The vbn branch at twice its current. At ff_1p32V_105C the noise
   contributors testbench put the vbn diodes first (16.7 uVrms a side), then
   the feed diodes (12.3), the vbn pair (10.5), the vbp pair (9.0) and the
   vbn sources (6.4), with the line group at 30.9 uVrms against its 25.
   Every device of the vbn branch was doubled at its own current density:
   sources 36u/4u (36 uA each) with 6 um of rppd, tail 24u/4u, pair
   44u/0.5u with 2 um, and diodes of three NMOS units with 8 um, so that the
   gain of the vbn path, b and the rest frequency stay where they were. On
   the schematic of the pair the noise testbench gave 27.6, 25.0 and
   30.9 uVrms at tt, ss and ff (33.2, 30.0 and 37.3 before), ``vco_pair``
   gave b = 1.082, 0.931 and 1.172, rest frequencies of 4.52, 2.90 and
   6.07 MHz and a control delay of 40.1, 45.6 and 36.8 ns, and the pair drew
   138.0 uA at tt, 36 uA more. ``model_sndr`` without mismatch gave
   68.46 dB at tt and 71.00 dB at ff (68.52 and 70.69 dB on the same
   schematic before). At ss the bench stopped on the baseline and on this
   attempt alike, because its step deck then counted each level over
   0.75 us, under two periods of a 2.9 MHz ring (the step deck now holds
   each level 1.25 us). The change was not adopted: it spends 36 of the
   42 uA that the supply row leaves for 0.3 dB at ff and nothing at tt,
   where the SNDR is not set by the noise.
3. Less compression in the vbn pair. The table of fp - fn follows the DC
   transfer of the two transconductor pairs within 0.5% of its slope, and
   the vbn pair compresses most: in a DC sweep of the front end at
   ss_1p08V_m40C it lost 5.4% of its gain at 43 mV of control difference,
   where the vbp pair lost 1.2%. On top of attempt 2 the vbn tail was
   raised to 36 uA (36u/4u), the vbn diodes were cut to two and a quarter
   NMOS units (18 uA, 10.7 um of rppd) and the vbn degeneration was raised
   to 5.6 um, which keeps the gain of the vbn path and costs no current. The
   vbn pair then lost 0.9% at 43 mV at ss, and the table at tt lost 1.3%
   and 1.8% of its slope at -85 and +85 mV, against 5.2% and 5.0% before.
   The vbn tail keeps 155 mV at ss (193 mV before). The noise testbench gave
   28.6, 25.3 and 32.2 uVrms, ``vco_pair`` gave b = 1.101, 0.961 and 1.190
   and rest frequencies of 4.59, 2.97 and 6.13 MHz, and ``model_sndr`` gave
   67.14 dB at tt and 70.22 dB at ff, again with no figure at ss. The change
   was not adopted, because the SNDR fell at both corners and b at ff moved
   further above 1.15.

The runs of attempts 2 and 3 are ``signoff sim signoff/huivcoadc.toml``
of ``noise``, ``vco_pair`` and ``model_sndr --samples 0`` at each corner,
and ``noise_contributors`` of ``benches/schematic.toml`` at ff, all on the
schematic of the pair in a copy of the project whose VCO pair had no
layout, with the tuning table of that time (counted over 2.2 ring periods,
not over whole beat periods). Neither change is in the design. Both were
limited by the table itself: run again at reltol 1e-4, the three table
decks at tt gave a slope of fp - fn that rises and falls smoothly, with a
residual about a cubic fit of 0.4 and 0.3 kHz instead of 1.2 and 0.7 kHz
(rings P and N), and the model then gave 69.83, 71.04 and 70.74 dB at tt
for the committed design and attempts 2 and 3 (73.56, 73.02 and 77.04 dB
with both noise sources off). Those are model runs outside the benches on
tables of a tighter tolerance, not bench figures.

Fix
---

The model's law is now a local cubic with a continuous slope through the
points where both rings run, clamped at 0 Hz beyond them (doc/model.rst),
on a table of 18 points a quarter coarse step apart within two steps of
rest. Each level is counted over whole periods of the beat between the two
rings, because the rings pull each other by about 0.1% of their frequency
and a table counted over two ring periods scattered by about 2 kHz in
fp - fn, which the law turned into harmonics of the tone (the model without
noise gave 68.0 dB at tt on such a table and 71.5 dB on the table counted
over beat periods, ``model_sndr`` parameter files of ``signoff sim`` at
tt_1p20V_27C). Without mismatch ``model_sndr`` now gives 68.90, 67.22 and
70.10 dB at tt, ss and ff with the simulated jitter estimate (14.7, 13.2 and
16.1 uVrms). The stretch row is still missed at tt and ss after three
recorded attempts, so it stays open with its best figure. What limits it
now is the table's residual scatter at reltol 1e-3 and the front-end noise
at ff, not the interpolation.
