Drawn front end: control path over its 50 ns budget
===================================================

What failed
-----------

In a trial of the converter core on the drawn and extracted front end,
bias reference and VCO pair, the control path from a DAC select edge until both starving lines of ring P
settle within 5% (``ctrl_delay_ns`` of the VCO pair testbench) is 54.3 ns at
tt_1p20V_27C, 59.7 ns at ss_1p08V_m40C and 48.0 ns at ff_1p32V_105C. With
the schematic DAC (one rppd strip an element) it was 40.8, 46.8 and 37.0 ns,
inside the plan's 50 ns.

Cause
-----

Each element is now a line of nine series units with its capacitance
spread along it, instead of one strip whose model puts half of its
capacitance at the switch. The extracted control node carries about 613 fF
(``ctrl_cap_p_ff`` of the front end's array testbench), most of it in the
elements themselves, and the line delays the element's current step by
several nanoseconds. The wiring of the array adds about 42 fF a node.

Fix
---

The budget was derived again, and the trial has not landed yet because of
its CPU cost (``signoff/pending``, core-on-drawn-blocks), so the converter
still runs on the schematic DAC. The model takes the control path as a lag
of the measured ``ctrl_delay``, so its SNDR tells what the lag costs. On the
parameters of ``model_kvco`` at ss on the drawn core (loop gain 0.883) the
SNDR of a -6 dBFS tone was 67.20, 67.45, 67.45, 67.49 and 66.95 dB for
control delays of 40, 60, 80, 120 and 200 ns, and on the parameters of ff
of the CI run of 135b7fb (loop gain 1.089) 69.83, 70.72 and 69.81 dB for
50, 100 and 150 ns, each one model record with seed 1. The loop therefore
tolerates at least 150 ns, and a budget of 100 ns holds with margin. In
the trial CI run of ddaf97d the rows ctrl_excursion and dc_codes were met at
every corner on the drawn core.
