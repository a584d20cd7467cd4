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

Fix
---

Not made yet. The next attempts are a smooth interpolation of the table in
the model, which keeps the gain between points continuous, and then, if the
compression is real, more degeneration in the transconductor. The stretch
row stays in the open items with its best figure, 68.73 dB at tt from the
first attempt and 68.27 dB from the sign-off run of the committed design.
