sampler offset: time step at a clock edge
=========================================

Failure
-------

While the new input stage (note "sampler: wrong sign at the low ring
crossing") was being sized, a copy of ``benches/sampler_offset.sp`` with a
trial cell, the kit's MOS mismatch models and seed 1 at the typical corner
stopped with ``Timestep too small; time = 2.02004e-05 ... trouble with node
"xbuffer.stage1"``. That is 0.4 ns into a rising clock edge, in the fine
search at 0.2 vdd. The measures after the stop read the last point of the
run, so the search reported its threshold outside the window
(``search_misses = 1``) instead of an error.

Cause
-----

It is the failure of the note "Whole-converter runs stopping on their time
step". The testbench clock was a ``pulse`` source with one 1 ns ramp per
edge and breakpoints only at its ends, so the step could grow across the
edge while the buffer and the sampler switched, and one Newton failure of
the kit's OSDI devices is fatal.

Fix
---

The testbench now has the clock source of the ``sampler`` testbench, with
each edge written as five segments and a corner every 0.4 ns through the
decision window. With the cell as it is now and the same seed the deck ran
through (22.75 mV at 0.2 vdd, 24.25 mV at 0.73 vdd, no search missed), and so did the five
samples of ``signoff sim signoff/huivcoadc.toml sampler_offset --corner
tt_1p20V_27C --samples 5``. One sample took 107 s of CPU time in plain
ngspice, against about 70 s with the pulse clock.

The load capacitor that stands in for the other 21 samplers is 4.5u x 4.5u
now, because the new sampler no longer has devices on the clock at its
inputs. The clock then rises in 73.8 ps against 72.8 ps with the 21
samplers at tt (5.5u x 5.5u gave 79.8 ps).

Runs
----

- the copy of the testbench with the trial cell and with the cell now, in
  plain ngspice with the kit's ``.spiceinit``, seed 1, tt
- the clock edge of one sampler with each capacitor and of 22 samplers,
  in decks of the clock source, clk_buf and the wire capacitor of the
  testbenches
- ``signoff sim signoff/huivcoadc.toml sampler_offset --corner
  tt_1p20V_27C --samples 5``
