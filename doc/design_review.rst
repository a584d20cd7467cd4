Design review findings
======================

The plan of the converter was reviewed before any design work by reviewers
who had no part in it and who worked concrete cases through it by hand and
with small loop models. Each finding below was fixed in the plan. The last
column names the test or run that covers it in this project, or says why it
is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reset released at +0.4 V with a loop gain of 1 lets the difference
       code wrap from 136 to -120, so the DAC adds to the input and the loop
       locks with a mean code of -56.
     - blocks function
     - 5-bit counters (phase modulo 704), the difference taken in +/-352 and
       saturated to 8 bits before the split, saturated output with an
       over-range flag. The excess phase is discarded while the code is
       saturated, so the loop relocks within 16 samples even at the edge of
       the DAC range.
     - The logic testbench around the real-number model (``logic``, rows
       logic_bench and logic_reset) releases reset at +/-FS, holds
       +/-1.5 FS for 120 samples and comes back, and steps from -FS to +FS,
       each against its expected codes. Logic testbench (``make
       test-logic``): reset released at +/-FS, a
       -FS to +FS step, +/-1.5 FS and back to 0, +/-6, +/-7 and +/-7.5
       coarse steps, each at loop gains 0.85, 1 and 1.15. The ring model of
       the testbench stops when the drive starves it, as the transistor rings
       do at full scale while the DAC holds its reset code; the sampling
       domain then starts after four clock cycles without that ring. The
       top_dc levels at +/-FS start from reset on transistors and locked at
       -95.06 and 95.34 (tt), -95.63 and 95.69 (ss), -95.78 and 95.50 (ff).
   * - R2
     - Rising and falling counters released at a random tap phase disagree
       by one cycle, and a tap edge 0.2 ns after the clock selects a counter
       that is switching.
     - misses dc_codes
     - The falling register copies the rising counter, Gray-coded counters,
       the decoded phase selects the counter that last changed a quarter to
       three quarters of a cycle back, reset released synchronously in each
       domain.
     - Logic testbench: tap edges swept across the clock edge in 50 ps steps
       in both orders with tap delays of 0 to 2 states, reset released at
       44 tap phases.
   * - R3
     - The record began 2 us after reset release while the bias needs about
       10 us, so 42% of the start error remained after 4 samples.
     - risk to dc_codes, idd reads low
     - Reset released once the bias has settled, 20 settling samples before
       each 16-sample record of top_dc, 16 before each 32-sample segment of
       top_ramp.
     - The bias settles within 1% in 1.6 us at the typical corner with its
       VCO pair load (bias_startup, 1.1 to 1.6 us over the corners), so the
       whole-converter runs release reset at 2.1 us. top_dc prints
       settle_residue_lsb, the analysis time of each level and the first
       sample after release from which every code stays within 16 LSB of
       the record's mean (first_valid_sample). With 16 settling samples the
       CI run of the counter repair showed sample 18 at -0.4 V and 17 at
       +0.4 V at ss, so the levels now settle for 20 samples. The first
       ramp segment starts at -FS at tt, where that sample was 16.
   * - R4
     - Five whole circuits in one deck would share one Icarus instance, and
       would cost 70 to 110 CPU minutes in one process.
     - misses every top_dc row
     - One ngspice process with one co-simulated logic instance per level,
       the five levels of a corner run side by side.
     - top_dc runs five processes side by side and prints cpu_s for each
       level. A 26 us level took 460 to 480 s with few other runs on the machine
       before the corner-crossing repairs, about 11 minutes at the plan's
       36 us against its 8 (signoff/pending), and 1434 to 1571 s with the 15
       levels and 4 ramp segments side by side on 8 cores after them.
   * - R5
     - A slow tap edge passes the bridge's unknown band and reaches the
       logic as 0, x, 1, so a counter counts twice (22 LSB each time).
     - risk to dc_codes
     - One bridge threshold at vdd/2 (in_low equal to in_high).
     - top_dc counts the tap edges seen by the logic against the analog
       crossings of the same run (tap_edge_mismatch): no mismatch at any
       corner (105 of 105 on each ring at tt).
   * - R6
     - Noise taken at the ring-feed bias lines misses the drain noise of the
       transistors that feed the rings.
     - noise row reads low
     - The noise output carries whatever sets the ring current. The
       starving devices' own noise is ring jitter and belongs to the model.
     - The noise testbench takes .noise with the sparse solver on the sum of
       each ring's two starving gate lines (vbn minus vbp, P ring minus N
       ring), which carries the drain noise of the feed diodes and of every
       mirror ahead of them, and refers it to the input through the same
       path. vn_uvrms is 33.2, 30.0 and 37.3 uVrms at tt, ss and ff with the
       extracted VCO pair (``signoff sim signoff/huivcoadc.toml noise``). The
       main contributors by device are printed on the schematic by
       ``make noise-contributors``.
   * - R7
     - The output cancels the truncated remainder only at a loop gain of 1.
       At 0.7 the noise-free SQNR drops to 73 dB.
     - risk to sndr_stretch
     - Loop gain designed within 0.85 to 1.15 at every corner.
     - The VCO pair testbench prints loop_gain_b from one coarse step on the
       real input resistors and DAC: 1.027, 0.888 and 1.108 at tt, ss and ff
       on the extracted layout.
       The model's SNDR testbench prints the model's b beside sndr_db for
       every corner and mismatch sample: 0.877 to 0.893 at ss_1p08V_m40C
       over five samples, with 60.83 to 62.64 dB (``signoff sim
       signoff/huivcoadc.toml model_sndr --corner ss_1p08V_m40C``). The
       stretch row is missed, because the shape of the tuning table leaves
       more error in band than the remainder leak (note "Model SNDR: limited
       by the tuning table").
   * - R8
     - Mirrors sized for flicker noise put two 50 to 90 ns poles in the
       control path, and the loop cycles with a 53 mV control swing.
     - misses ctrl_excursion
     - The control path from a DAC edge to the ring current settles within
       50 ns, noise is paid with current and area, DAC elements stay 0.5 um
       wide.
     - The VCO pair testbench prints ctrl_delay_ns, from a DAC select edge
       until both starving lines settle within 5%: 40.8, 46.8 and 37.0 ns at
       tt, ss and ff on the extracted layout (43.8 ns at ss on the
       schematic). top_dc prints ctrl_excursion_mv at +/-FS: 11.37, 11.27
       and 11.46 mV at tt, ss and ff. model_kvco prints the delay that the
       model takes from its own block simulation (ctrl_delay_ns).
   * - R9
     - A sampler input of 1 um kicks a 38 fF ring node by 16 mV, and one of
       0.15 um cannot decide within 5 ns at ss and -40 C.
     - risk to dc_codes at ss
     - At least 100 fF on every ring node, sampler decision budget of 50 ns
       at ss, -40 C and 1.08 V.
     - The sampler testbench drives 22 samplers from the clock buffer and
       measures a 1 mV decision after a large decision of the opposite sign at
       common modes from 0.2 to 0.75 vdd, with each input node 100 fF behind
       100 kOhm. With the complementary input pair the slowest decision is
       6.32 ns (ss, 0.5 vdd) and the largest kick 3.95 mV (ff), with the
       estimated wire loads, and every 1 mV cycle has the right sign at the
       sign-off corners and the four crossings. Every ring node carries a
       108 fF MIM capacitor.

Second review of the plan
-------------------------

A second review worked two more cases through the plan. Both held for the
plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An input held at +1.5 FS keeps winding the rings apart. With the
       difference code only saturated, the phase difference would pass
       +352 about ten samples later and read as -350, so the DAC would aid
       the input and the code would swing to negative full scale.
     - blocks function
     - Already handled by the logic: while v is saturated the excess phase
       is moved into a slip register and dropped, so the difference never
       reaches the wrap and the loop relocks within 16 samples.
     - Logic testbench: +/-1.5 FS held for 120 samples at loop gains 0.85,
       1 and 1.15, every held code checked to be at full scale of the
       input's sign, then the return to 0, +/-6, +/-7 and +/-7.5 coarse
       steps within 16 samples (``make test-logic``, 649 passed, 0 failed).
       A copy of the logic without the slip register fails 24 of these
       held-code checks.
   * - S2
     - Every bench ramps the supply in about 1 us, where 50 fF of coupling
       can start the self-biased loop without its start-up branch. A 1 ms
       ramp gives a thousand times less, and a reference stuck at leakage
       current would still settle within 1% of its own final value.
     - blocks function
     - The bench now also ramps the supply over 1 ms and releases the
       reference from a state with every loop node off and the supply up,
       and each final current must lie within 1.2 to 3.3 uA (rows of the
       project's own configuration). The start-up branch starts the
       reference in both cases, so the circuit is unchanged.
     - bias_startup at every corner: 2.04, 1.42 and 2.67 uA at tt, ss and ff
       in all three cases, and the same at the four corner crossings
       (``doc/crossings.rst``). A copy of the netlist without the start-up
       kick device M11 stays off on release at tt and ss, which the release
       row rejects, while the 1 ms ramp still started it in simulation.

Review of the first whole-converter runs
----------------------------------------

The first whole-converter runs were reviewed with the runs themselves. The
cases below were found, and each is closed or listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Whole-converter runs stop with a time step too small 300 to 640 ps
       after a clock pin edge, at every corner and with every option set.
     - blocks every whole-converter row
     - The stop is a Newton failure on a 272 ps step across the clock
       buffer's switching, made fatal because the kit's OSDI devices restart
       from the diverged iterate (the note on whole-converter runs stopping
       on their time step). The clock pin edge is written as ten
       breakpoint segments, so no step across it exceeds about 40 ps. One
       option set, no retries.
     - The 15 DC levels (five levels at each of the three corners) and the
       four ramp segments at the typical corner ran with no time-step stop
       (``signoff sim signoff/huivcoadc.toml top_dc`` at each corner and
       ``top_ramp`` at tt). The -0.4 V deck without XSPICE devices that
       stopped at 2.25059 us and the d_cosim deck that stopped at 3.75057 us
       run past those points with the segmented edges. A slow-corner level
       that still stopped 8 ns after a rising edge, with segments only on
       the edge itself, ran through once the decision window had its
       breakpoints too.
   * - W2
     - top_dc and top_ramp sit outside the sign-off run, so main_ramp,
       ctrl_excursion and idd are not judged in CI.
     - rows unjudged
     - Both benches are back in the sign-off configuration. Reset is
       released at 2.1 us, the ramp runs as four 32-sample segments side by
       side, each from reset with 16 samples of its own settling.
     - ``signoff run signoff/huivcoadc.toml`` judges main_ramp (0.750 LSB at
       tt), idd (108.35 uA at tt) and ctrl_excursion (11.37, 11.27 and
       11.46 mV at tt, ss and ff), each met in the ``signoff sim`` runs of the
       same benches on the design after the corner-crossing repairs. Each run prints its analysis time and ngspice's counts
       of time points and iterations.
   * - W3
     - The whole-converter decks run at reltol 5e-3 while the blocks run at
       1e-4.
     - risk to every whole-converter figure
     - A level is compared with a run at reltol 1e-3.
     - The 0 and +0.4 V levels at tt, run again at reltol 1e-3: mean codes
       0.000 and 96.094 against 0.000 and 96.031, control excursion 11.13 mV
       in both (within 0.07 LSB and 0.01 mV), at 1868 and 1881 s of analysis
       time against 461 and 473 s.
       That comparison was made on the design before the repairs of the
       corner crossings below. Repeated on the repaired design
       (``TOP_DC_LEVELS=p400 signoff sim signoff/huivcoadc.toml top_dc
       --corner tt_1p20V_27C`` with the option set of the whole-converter
       runs at reltol 5e-3, 2e-3 and 1e-3), the mean codes at +0.4 V were
       95.344, 95.031 and 95.062 and the control excursion 11.368, 11.368
       and 11.370 mV. The 0 V level gave 0.000, 0.031 and 0.000. The
       excursion agrees within 0.01 mV, but the +0.4 V mean at 5e-3 differs
       from the one at 1e-3 by 0.28 LSB, over the 0.25 LSB that was asked
       for, while 2e-3 agrees within 0.031 LSB. The whole-converter runs
       still use 5e-3, because 2e-3 took about twice the analysis time, and
       the item is open in ``signoff/pending``.
   * - W4
     - Leaf schematics were written by a script, so they could not be
       opened and edited as the sources of the design.
     - maintainability
     - The schematic writer and its check are gone. The .sch files are the
       sources, each device with its sizing reason beside it.
     - ``make netlists`` netlists every cell from its schematic.
   * - W5
     - Only the top-level nets carried estimated wire loads, while the
       specification asks for them in every schematic.
     - figures read fast
     - The sampler's and the clock buffer's internal nets carry 0.1 fF per
       um of estimated route (10 um a sampler net, 20 um a buffer stage),
       marked as estimates in the schematics.
     - Every whole-converter, sampler and clock buffer run since includes
       them.

Corner crossings
----------------

Each block's shortest testbench was also run where the specification's
ranges cross: the slow process at 1.32 V and the fast process at 1.08 V,
and the passives' corners against the transistors' (``doc/crossings.rst``).
The cases below were found there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff, 105 C and 1.08 V the vbp transconductor pair of the VCO pair
       is in triode (57 and 39 mV across it): loop gain 0.59 and 53.2 uVrms
       of front-end noise.
     - noise row missed at a crossing, loop gain far outside its budget
     - Feeds and starving units wider and shorter at the same ratio, ring
       switches wider, transconductor narrower with longer degeneration,
       cross pair wider (note "vco_pair crossings: transconductor headroom
       at low supply and high temperature"). The layout follows.
     - ``vco_pair`` and ``noise`` at the crossing on the extracted layout:
       b 0.962, 37.2 uVrms, the pair keeps 287 and 247 mV. The noise row
       stays met at the sign-off corners (33.2, 30.0 and 37.3 uVrms).
   * - C2
     - The sampler decides 1 mV with the wrong sign at 0.25 vdd at ss,
       -40 C and 1.32 V, and at 0.2 vdd, where adjacent ring nodes cross,
       also at the sign-off slow corner.
     - risk to dc_codes at ss
     - A PMOS input pair beside the NMOS pair, fed from vdd through two
       devices that open once the latch decides; minimum NMOS pair, shorter
       bypass, no kick compensation (note "sampler: wrong sign at the low
       ring crossing").
     - ``sampler`` from 0.2 to 0.75 vdd at the three sign-off corners and
       the four crossings: no wrong cycle, slowest decision 6.32 ns, largest
       kick 3.95 mV.
   * - C3
     - With ss MOS and bcs rppd the DAC switch drop reaches 0.1008 % of the
       element in three of five mismatch samples.
     - DAC budget missed at a crossing
     - Output PMOS of the DAC switch 10u instead of 8u (note "dac
       crossings: switch share with the bcs rppd").
     - ``dac_mismatch`` with ``--samples 5`` at the crossing: 0.081 % at
       most.
   * - C4
     - With the passives' corners against the transistors' the loop gain b
       is 0.839 (ff MOS, wcs passives) and 1.190 (ss MOS, bcs passives),
       against 0.85 to 1.15. The rest frequency is 2.66 MHz at ss, -40 C and
       1.32 V and 6.07 MHz at ff, 105 C and 1.08 V, against 3 to 6 MHz.
     - remainder leak into the output, estimated small
     - Not fixed. Resizing scales b at every corner alike, and the spread of
       1.42 exceeds the 1.35 that the budget allows. The rest frequency
       follows the bias current, which spreads 1.88 times over the corners.
     - Listed in ``signoff/pending``. The SNDR of the real-number model at
       these loop gains will show whether the circuit must change.


Review of the model and sign-off landing
----------------------------------------

The landing of the real-number model, the logic flow and the datasheet was
reviewed with its CI runs and with runs of the model on the parameter files
of those runs. The plan's next steps were reviewed as well, by a reviewer
who had no part in them, hunting faults at the boundaries between parts
(items P1 to P5 of that review). The table below holds the findings that
this project has acted on. P1, P3 and P4 concern the drawn front end and
bias reference. P3 is covered below. P1 and P4 concern the converter core
on the drawn blocks, which has not landed: a trial CI run of it summed 7.29
hours of analysis time and its row sndr lost four of fifteen mismatch
samples, so the faults still patch the schematics and the DAC level, and
the control path was measured on the trial only (``signoff/pending``,
core-on-drawn-blocks).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A clean clone passed CI in 47 minutes on an idle machine and failed
       after 85 minutes with 25 CPU-minutes of other work beside it:
       top_dc and top_ramp at tt met their 60-minute limits, because about
       60 simulations shared 8 cores.
     - blocks every landing
     - Every simulation of the command benches takes one of as many slots
       as the machine has cores, DC levels record 16 samples, the planted
       DAC fault is aimed at one model run, the bias release runs without
       a ring load, the tuning table leaves the DAC switches out, and both
       configurations are signed off side by side (note "Sign-off: time
       limits met under load").
     - The CI run recorded in the README, with the sum of every
       simulation's analysis time that ``.ci/run`` prints.
   * - P2
     - At idle-core speeds the sign-off needs about 6 CPU-hours, and a
       denser tuning table adds more. Looser tolerance or longer steps would
       move the codes.
     - CI fails or a row weakens
     - As M1, with tolerance and time-step settings left alone, and every
       bench's limit at least twice its wall time in the recorded run.
     - The recorded CI run (README), the ``cpu_s`` figure of every bench.
       In the CI run of 113162a, with the four configurations side by
       side, the cores were busy for 4.56 CPU-hours during the sign-off,
       within the 6 of the reviewed budget and over its aim of 4 (the run
       of 135b7fb, two configurations, summed 4.26 hours of analysis time,
       which is wall-clock time). The CI run of 50e16a4, the same circuits
       but for a substrate tie of the bias reference, took 5.17 CPU-hours.
       The samplers are about 61% of a whole-converter run (note
       "Sign-off: time limits met under load").
   * - M2
     - The model interpolated its 8-point tuning table linearly, so its gain
       jumped at every table point. Resampling the same points through a
       spline moved the SNDR from 61.97 to 71.56 dB at ss, so the row sndr
       measured the model's table more than the circuit.
     - sndr reads low
     - A local cubic law with a continuous slope through the running
       points, clamped at 0 Hz beyond them (doc/model.rst), on a table of 18
       points a quarter coarse step apart within two steps of rest. Each
       level is counted over whole periods of the beat between the rings,
       because the rings pull each other by about 0.1% of their frequency
       and a table counted over two ring periods scattered by 2 kHz, which
       the law then turned into harmonics (71.5 against 68.0 dB of the model
       without noise at tt).
     - ``model_kvco``: local gains at four control points between table
       points in both configurations (kvco_match), and the row kvco_shape
       of the project's own at every corner. ``make test-model``: the law
       against known answers.
   * - P5
     - The end levels of the tuning decks counted over 1.25 us entered a
       ring near 0.5 MHz at ss as stopped at 0 Hz, and a midpoint gain check
       on a quarter-step table passes a linear law to second order.
     - sndr measures the model's law again
     - Only points where both rings run enter the law. Every level is
       counted over at least 2.2 periods of its slower ring, and a level
       predicted below 0.5 MHz is left out. The gain is checked locally
       over a quarter step at points between table points, and the shape
       between table points has its own row.
     - ``model_kvco`` at every corner in both configurations (kvco_match,
       kvco_shape); the bench stops when a level within two steps of rest
       holds fewer than two periods of a ring.
   * - P3
     - A DAC element was 27.19 input-resistor lengths, so elements drawn
       from units 0.7% long pass LVS (1% tolerance), and the kit's mismatch
       draws do not depend on placement, so the noise row cannot see a
       badly drawn array.
     - a front end that breaks the 0.1% matching budget signs off
     - Every element is nine and every input resistor three parallel units
       of one rppd strip (0.5 um by 116.06 um), so the ratio is exactly 27
       units. The front end's own configuration adds rows of the project's
       own on the extracted array at no mismatch: element_error (at most
       0.02%), element_ratio (at most 1%) and ctrl_cap_balance (at most
       2%), and a planted slip draws element p5 from units 0.7% long.
     - ``signoff run signoff/frontend.toml`` in the CI run of 113162a
       (the trial run of ddaf97d gave the same figures): element_error 9e-7
       to 8e-5 %, element_ratio 0.060 to 0.064 %, ctrl_cap_balance 0.05 %;
       the planted slip fails element_error (faults check). LVS passes the
       slip, as expected.
   * - M3
     - After a start at full scale the late ring's counter lost the two
       tap edges that released its reset synchroniser, and a ring that had
       stopped with its tap high had its last edge taken as counted, so its
       phase stepped by a cycle once (five listed misses of the logic
       testbench).
     - start-up step of one cycle
     - The synchroniser's stages stand in for the first two Gray counts, so
       the counter counts every edge from the release, and a ring that has
       not moved since the release with its tap high takes its falling copy
       as it is (note "Start from reset at full-scale input").
     - ``make test-logic`` (649 checks, no listed miss), the logic bench
       (183 checks, failures 0), and 264 further starts over every stop
       position run outside the testbench.

Drawing the front end and the bias reference found the following, each in
a note of its own:

- Strip cells of the resistor array side by side left EXTBlock gaps under
  the minimum width, so the array takes one EXTBlock hint a row (note
  "frontend layout: EXTBlock gaps between strip cells").
- A procedure of the layout script named like a Magic command silently
  broke every device generator, and Magic still wrote a GDS with no
  devices, which only LVS caught (note "frontend layout: procedures named
  after Magic commands").
- The kit's generator draws the gate contact of the 30 um start-up
  pull-ups of the bias reference close to their terminals (note "bias_ref
  layout: gate contact of the long pull-up").
- The start-up kick device of the bias reference lay up to 20.7 um from the
  nearest substrate tie, over the kit's 20 um (LU.b), which the kit's deck
  does not flag while another part of the same shape is in reach; a tie
  column beside it mends it (note "bias_ref layout: substrate tie of the
  start-up kick device").
- The extracted front end carries about 3500 coupling capacitors, on which
  ngspice's default sparse solver ran about ten times slower than on the
  schematic, so the front end's configuration simulates it with the couplings under
  0.1 fF grounded (note "Extracted front end: the sparse solver and
  coupling capacitors").
- In the trial of the core on the drawn blocks the control path was 7 to
  13 ns slower than with the schematic DAC (note "Drawn front end: control
  path over its 50 ns budget").
