Extracted front end: the sparse solver and coupling capacitors
==============================================================

What failed
-----------

In a trial of the converter core on the drawn front end, the VCO pair
testbench took over 600 s of analysis time at each corner instead of about
270 s, and the step decks of the model benches, about 30 s on the
schematic, were still running after 550 s. The noise decks, which must use
ngspice's sparse solver because KLU breaks ``.noise``, took 55.7 s instead
of about 1 s.

Cause
-----

The extraction of the front end holds about 4100 capacitors, 3470 of them
between two signal nets, most under 0.03 fF. They tie the nets of the
resistor array and the switches together in the circuit matrix. The first
microsecond of the VCO pair testbench at tt took 33.6 s on the schematic
and 42.7 s on the extraction with those capacitors removed, but with them
it had not ended after four minutes under the sparse solver. With KLU it
took 37.3 s over about the same number of time points. The model's noise
deck at ss had 154809 fill-in entries in its matrix against 26351 of its
own.

Fix
---

The front end's configuration simulates it from Magic's extraction with
each coupling under 0.1 fF grounded at both ends (``layout/grounded.tcl``,
2690 of 4087 capacitors, cell key ``extracted``), which signoff's pex check
holds against the schematic. The noise deck at ss then took 2.8 s with
21855 fill-in entries and gave the same 29.9927 uVrms. No tolerance or time
step was changed. The trial also ran its transient decks with KLU; that
trial has not landed (``signoff/pending``, core-on-drawn-blocks).
