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

Fix
---

Not made yet. The next attempt is a table with points between the coarse
codes near rest (an input offset at codes 0 and -1), with the test points of
``model_kvco`` moved off the new points, and then, if the compression is
real, more degeneration in the transconductor. The stretch row stays in the
open items.
