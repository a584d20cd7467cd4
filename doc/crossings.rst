Corner crossings
================

The sign-off corners move process, supply, temperature and the passives
together: the slow corner is ss MOS at 1.08 V and -40 C with the wcs rppd and
MIM corners, and the fast corner is ff MOS at 1.32 V and 105 C with the bcs
ones. A block can pass both and still fail where the ranges cross, so the
shortest testbench of each block is also run at the crossings below. These
runs are outside CI and are recorded here, failures too.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd
     - Temperature
     - rppd and MIM
   * - ``ss_1p32V_m40C``
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ``ff_1p08V_105C``
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - ``ff_1p32V_105C_passives_wcs``
     - ff
     - 1.32 V
     - 105 C
     - wcs
   * - ``ss_1p08V_m40C_passives_bcs``
     - ss
     - 1.08 V
     - -40 C
     - bcs

The corners live in their own configuration, ``benches/crossings.toml``, with
the library, the SPICE options and the block testbenches of the sign-off
configuration but no rows, so the locked limits are untouched and signoff
judges nothing there. Like the sign-off configuration, it simulates the VCO
pair from its extracted layout (``build/layout/vco_pair.gds``, built by
``make layout``), and every other block from its schematic. You compare each
figure with the row or design budget that holds it at the sign-off corners,
as the tables below do. The whole-converter testbenches are not run here.

Running the crossings
---------------------

``make crossings`` builds the netlists and the VCO pair layout and runs
every testbench of ``CROSSING_BENCHES`` (in ``mk/crossings.mk``) at every
corner of the crossings configuration, one run at a time. Each run leaves
its deck and log in ``build/signoff/crossings/BENCH/CORNER``, and the target
ends by listing the runs that did not complete. To run one testbench at one
crossing, use::

   signoff sim benches/crossings.toml bias_startup --corner ss_1p32V_m40C

Add ``--schematic`` to simulate the VCO pair from its schematic, and
``--samples 5`` for the DAC mismatch figures. To add a block, append its
testbench to ``CROSSING_BENCHES`` and to the crossings configuration, and
give it a section here.

Summary
-------

Every testbench was run once at each crossing. The table shows where a
block misses a row or a design budget, and the section of each block names
the note in ``doc/notes`` that gives the cause and a proposed fix. The two
faults of the clk_buf testbench, the failure of the noise testbench on the
extracted VCO pair, the triode transconductor of the VCO pair at
``ff_1p08V_105C``, the wrong sign of the sampler and the DAC switch share
are fixed, as their sections say. The loop gain of the VCO pair at the two
passive crossings and its rest frequency at the cold crossing and at
``ff_1p08V_105C`` still miss their budgets and are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Block
     - ``ss_1p32V_m40C``
     - ``ff_1p08V_105C``
     - ``ff_1p32V_105C_passives_wcs``
     - ``ss_1p08V_m40C_passives_bcs``
   * - vco_pair
     - rest frequency below 3 MHz
     - rest frequency 6.02 MHz, above 6 MHz
     - loop gain 0.833, below 0.85
     - loop gain 1.185, above 1.15
   * - front-end noise
     - meets
     - meets
     - meets
     - meets
   * - bias_ref
     - meets
     - meets
     - meets
     - meets
   * - sampler
     - meets, after the input stage was changed
     - meets
     - meets
     - meets
   * - clk_buf
     - stopped at the first clock edge, runs with segmented clock edges
     - runs
     - runs
     - edge figures misread, right once measured after the supply ramp
   * - DAC
     - meets
     - meets
     - meets
     - meets (0.081 % with the 10u switch)
   * - model SNDR
     - not run
     - not run
     - 67.55 dB, meets the row sndr
     - 62.27 dB, meets the row sndr

The ``noise`` testbench once did not complete on the extracted VCO pair,
because it named devices of the schematic. It now keeps its breakdown by
device in a testbench of its own on the schematic (see Front-end noise), and
the figures of the table are from the extracted layout.

vco_pair
--------

The testbench is ``vco_pair``. It prints the ring rest frequency at the
balance of two coarse codes, the loop gain b for one coarse step, and the
control delay from a DAC select edge until both starving lines of ring P
have settled within 5 %. Each row comes from::

   signoff sim benches/crossings.toml vco_pair --corner CORNER

on the extracted layout. ``f0_n_mhz`` agrees with ``f0_p_mhz`` within 0.1 %
at every crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``f0_p_mhz``
     - ``loop_gain_b``
     - ``ctrl_delay_ns``
     - Result
   * - Budget
     - 3 to 6
     - 0.85 to 1.15
     - at most 50
     -
   * - ``ss_1p32V_m40C``
     - 2.66
     - 0.943
     - 45.7
     - rest frequency missed
   * - ``ff_1p08V_105C``
     - 6.07
     - 0.962
     - 36.8
     - rest frequency missed
   * - ``ff_1p32V_105C_passives_wcs``
     - 3.94
     - 0.839
     - 44.8
     - loop gain missed
   * - ``ss_1p08V_m40C_passives_bcs``
     - 3.91
     - 1.190
     - 38.1
     - loop gain missed

The slow rest frequency is the miss that the sign-off slow corner already
has (2.76 MHz on the extracted layout). Cold and the wcs rppd set the bias
current, and the higher supply adds almost nothing.

At ``ff_1p08V_105C`` the vbp transconductor pair was in triode, with a loop
gain of 0.590 and 53.2 uVrms of front-end noise. The feeds and starving
units, the transconductor and the ring switches were resized, and the pair
now keeps 287 mV and 247 mV. The note "vco_pair crossings: transconductor
headroom at low supply and high temperature" gives the operating point, the
sizings that were tried and the figures of the sign-off corners. The
resizing lifted the rest frequency by about 7 %, so this crossing now runs
0.07 MHz above the 6 MHz of the plan. The bias current is 2.58 uA here
against 1.42 uA at the slow corner, a spread that no ring ratio fits into
3 to 6 MHz.

At the two passive crossings the loop gain leaves its budget by 0.011 and
0.040. b falls as the rppd and MIM values rise and rises as they fall, and
the MOS corner moves it the other way, so the sign-off corners partly cancel
the two and the crossings add them. The note "vco_pair crossings: loop gain
against the passives" gives the figures.

The ring nodes of the testbench carry the input gates of the sampler as it
is now (an NMOS and a PMOS gate of 0.15u/0.13u for each of the two
samplers on a node), which the table above includes. The same four runs on
the schematic, with the gates of the earlier sampler, (``--schematic``) gave b = 0.989,
1.012, 0.876 and 1.260, rest frequencies of 2.79, 6.39, 4.11 and 4.14 MHz
and control delays of 44.1, 35.2, 43.5 and 35.9 ns, in the order of the
table.

Front-end noise
---------------

The testbench is ``noise``. The row ``noise`` limits ``vn_uvrms`` to 40
uVrms. The testbench once broke the noise down by device names of the
vco_pair schematic and was voided on the extracted layout. The breakdown now
runs on the schematic in ``noise_contributors`` (see the note "noise
crossings: testbench voided on the extracted VCO pair"), and each row below
comes from the extracted layout::

   signoff sim benches/crossings.toml noise --corner CORNER

The column before the resize gives the schematic figures of the VCO pair
with its triode transconductor, for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vn_uvrms``
     - ``line_gain_v_per_v``
     - ``vn_uvrms`` before the resize (schematic)
     - Result
   * - Limit
     - at most 40
     -
     -
     -
   * - ``ss_1p32V_m40C``
     - 29.69
     - 2.21
     - 25.70
     - meets
   * - ``ff_1p08V_105C``
     - 37.18
     - 2.15
     - 53.22
     - meets
   * - ``ff_1p32V_105C_passives_wcs``
     - 37.50
     - 2.16
     - 34.06
     - meets
   * - ``ss_1p08V_m40C_passives_bcs``
     - 29.60
     - 2.24
     - 26.22
     - meets

Before the resize the vbp pair at ``ff_1p08V_105C`` was in triode and passed
only about half the usual gain to the starving lines (1.61 V/V against about
3), so every source behind it counted about twice at the input. The line
gain is now 2.15 to 2.24 V/V at every crossing. It is lower than before
because the wider feed diodes load the lines less steeply and the
transconductor has less gm for the same loop gain, so the noise at the other
crossings rose by 3 to 4 uVrms. At ``ff_1p08V_105C`` the schematic with the
drawn fingers gives 37.19 uVrms, of which the mirrors give 30.5 and the
transconductor 20.8, against 25.3 and 14.3 at ``ss_1p32V_m40C``.

bias_ref
--------

The testbench is ``bias_startup``. It ramps the supply in 1 us with the
vco_pair as load, releases a second copy from the zero-current state with the
supply up, and ramps a third copy in 1 ms. The rows that judge it at the
sign-off corners are ``startup`` (``settle_us`` at most 20 us) and
``bias_ramp_current``, ``bias_release_current`` and
``bias_slow_ramp_current`` (``ibias_ua``, ``release_ua`` and
``slow_ramp_ua`` within 1.2 uA to 3.3 uA). The crossing rows come from
``signoff sim benches/crossings.toml bias_startup --corner CORNER``, with the
extracted VCO pair as load. The sign-off rows are from ``signoff sim
signoff/huivcoadc.toml bias_startup --corner CORNER`` on the schematic of the
VCO pair, and are kept for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us
     - restart_us
     - ibias_ua
     - release_ua
     - slow_ramp_ua
     - Result
   * - Limit
     - at most 20
     -
     - 1.2 to 3.3
     - 1.2 to 3.3
     - 1.2 to 3.3
     -
   * - ``tt_1p20V_27C`` (sign-off)
     - 1.63
     - 0.22
     - 2.037
     - 2.037
     - 2.037
     - meets every row
   * - ``ss_1p08V_m40C`` (sign-off)
     - 1.37
     - 0.23
     - 1.423
     - 1.424
     - 1.424
     - meets every row
   * - ``ff_1p32V_105C`` (sign-off)
     - 1.14
     - 1.03
     - 2.670
     - 2.671
     - 2.671
     - meets every row
   * - ``ss_1p32V_m40C``
     - 1.22
     - 0.23
     - 1.444
     - 1.444
     - 1.444
     - meets every row
   * - ``ff_1p08V_105C``
     - 1.18
     - 1.28
     - 2.581
     - 2.582
     - 2.582
     - meets every row
   * - ``ff_1p32V_105C_passives_wcs``
     - 1.18
     - 1.07
     - 2.103
     - 2.103
     - 2.103
     - meets every row
   * - ``ss_1p08V_m40C_passives_bcs``
     - 1.33
     - 0.21
     - 1.768
     - 1.768
     - 1.768
     - meets every row

The reference starts in every case at every crossing. The sign-off corners
remain the extremes of the bias current, because cold and a high rppd sheet
both lower it, and the slow corner takes both while the fast corner takes the
opposite pair. The supply moves the current by about 3 % between 1.08 V and
1.32 V at ff and 105 C. The extracted load moved no figure by more than
0.01 us or 0.001 uA against the same runs with the schematic of the VCO
pair as load. The four
crossing runs took 991 s of CPU time in all. They were run again with the
resized VCO pair of the note on transconductor headroom and gave the figures
of the table.

sampler
-------

The testbench is ``sampler``. It drives 22 samplers from clk_buf and
measures the decision for 1 mV after a 100 mV decision of the opposite sign
at six common modes from 0.2 to 0.75 vdd, each sign once, and the kick on a
100 fF node held through 100 kOhm. Adjacent ring nodes cross near 0.2 and
0.73 vdd, so the range holds both crossings. The design budget is a
decision within 50 ns and a kick under 5 mV. ``decision_ns`` reads 1000
when any 1 mV cycle is wrong, slower than 50 ns or not held. Each row comes
from::

   signoff sim benches/crossings.toml sampler --corner CORNER

Decision times are in ns, the slower of the two signs, at the common mode
given as a share of vdd. Kicks are in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2
     - 0.25
     - 0.35
     - 0.5
     - 0.65
     - 0.75
     - ``kick_mv``
     - ``wrong_cycles``
     - Result
   * - Budget
     - at most 50
     - at most 50
     - at most 50
     - at most 50
     - at most 50
     - at most 50
     - under 5
     - 0
     -
   * - ``ss_1p32V_m40C``
     - 3.49
     - 3.46
     - 3.40
     - 2.90
     - 2.21
     - 2.03
     - 2.85
     - 0
     - meets
   * - ``ff_1p08V_105C``
     - 5.19
     - 5.04
     - 4.42
     - 3.18
     - 2.67
     - 2.54
     - 3.15
     - 0
     - meets
   * - ``ff_1p32V_105C_passives_wcs``
     - 4.19
     - 3.94
     - 3.19
     - 2.26
     - 1.96
     - 1.91
     - 3.37
     - 0
     - meets
   * - ``ss_1p08V_m40C_passives_bcs``
     - 6.03
     - 5.94
     - 5.87
     - 6.21
     - 4.39
     - 3.76
     - 2.56
     - 0
     - meets

The first run of the crossings, on the sampler with an NMOS input pair
alone, decided both 1 mV cycles at 0.25 vdd with the wrong sign at
``ss_1p32V_m40C``, and the testbench did not yet check 0.2 vdd. Extended to
0.2 vdd, the same sampler also failed at the sign-off slow corner, because
its input pair carries almost no current with the gates at 0.2 vdd and
-40 C. The sampler now has a PMOS pair beside the NMOS pair for the low
common mode. The note "sampler: wrong sign at the low ring crossing" gives
the cause, the circuits that were tried and the figures at the sign-off
corners.

The 22 samplers draw 1.74, 1.96, 2.52 and 1.31 uA in the order of the
table. The four runs took 1123 s of CPU time in all, two at a time.

clk_buf
-------

The testbench is ``clk_buf``. It drives the clock buffer through 1 kOhm with
1 ns edges into the clock wire, the logic input and 22 samplers. No row or
budget bounds its figures, so the table only records them. Each row comes
from::

   signoff sim benches/crossings.toml clk_buf --corner CORNER

.. list-table::
   :header-rows: 1

   * - Corner
     - ``clk_rise_ps``
     - ``clk_fall_ps``
     - ``clk_delay_ns``
     - ``clk_high_ns``
     - ``clk_buf_iavg_ua``
     - Result
   * - ``ss_1p32V_m40C``
     - (77.0)
     - (68.9)
     - (0.444)
     - (249.98)
     - (0.699)
     - stops at 200.47 ns
   * - ``ff_1p08V_105C``
     - 76.6
     - 76.5
     - 0.412
     - 249.96
     - 0.654
     - runs
   * - ``ff_1p32V_105C_passives_wcs``
     - 64.4
     - 65.0
     - 0.309
     - 249.97
     - 0.877
     - runs
   * - ``ss_1p08V_m40C_passives_bcs``
     - (103.7)
     - (95.1)
     - 0.650
     - 249.98
     - 0.521
     - edges misread

At ``ss_1p32V_m40C`` ngspice stops with ``Timestep too small`` at 200.47 ns,
0.47 ns into the first clock edge, because every Newton iterate turns to NaN.
This is the failure that the note "Whole-converter runs stopping on their
time step" describes, and the same cure works. The figures in parentheses
are from the testbench with its clock edges written as straight segments,
as it is now (the first such run used ten segments, the testbench five). The note "clk_buf crossings: time step at the first clock
edge" gives the details.

At ``ss_1p08V_m40C_passives_bcs`` the run completes, but ``clk_rise_ps``
and ``clk_fall_ps`` read 500100 and -499910. The clock net rises to 113 mV
while the supply ramps, which is just above the 10 % level of the rise and
fall measures, so they count one edge too many. The figures in parentheses
are from the testbench with its two measures starting at 150 ns, as it is
now (103.7 ps and 95.7 ps with the five-segment edges). The note
"clk_buf crossings: a power-up bump counted as an edge" gives the details.

The sign-off slow corner gave 114.8 ps, 105.5 ps and 0.657 ns for the
rise, fall and delay (``signoff sim signoff/huivcoadc.toml clk_buf --corner
ss_1p08V_m40C``), so the crossings bring no slower edge.

DAC
---

The testbench is ``dac_mismatch``. It repeats the 30 elements of the dac
level at the control-node rest point and prints the share of the switch
drop in the element drop and the step weight error of every element. The
design budget is a switch resistance of at most 0.1 % of the element in both
states and an element sigma of at most 0.1 %. The switch shares without
mismatch come from::

   signoff sim benches/crossings.toml dac_mismatch --corner CORNER

and the mismatch figures from the same command with ``--samples 5``
(samples 1 to 5, seeds 1 to 5). The element sigma is pooled over the five
samples (140 degrees of freedom). Shares and errors are in percent.

.. list-table::
   :header-rows: 1

   * - Corner
     - PMOS share
     - NMOS share
     - largest share, 5 samples
     - element sigma
     - largest element error
     - Result
   * - Budget
     - at most 0.1
     - at most 0.1
     - at most 0.1
     - at most 0.1
     -
     -
   * - ``ss_1p32V_m40C``
     - 0.064
     - 0.059
     - 0.066
     - 0.094
     - 0.321
     - meets
   * - ``ff_1p08V_105C``
     - 0.052
     - 0.066
     - 0.069
     - 0.094
     - 0.322
     - meets
   * - ``ff_1p32V_105C_passives_wcs``
     - 0.043
     - 0.054
     - 0.057
     - 0.094
     - 0.322
     - meets
   * - ``ss_1p08V_m40C_passives_bcs``
     - 0.078
     - 0.073
     - 0.081
     - 0.094
     - 0.321
     - meets

The element errors agree with those of the sign-off corners to within
0.002 %,
because the rppd mismatch does not follow the corner. The switch share is
largest where the switch is slow and the element is short, at
``ss_1p08V_m40C_passives_bcs`` (474 kOhm against 580 kOhm at the sign-off
slow corner). With the first 8u PMOS it reached 0.1008 % there, and the
switch is now 10u wide, as the note "dac crossings: switch share with the bcs
rppd" tells. The table shows the 10u switch.

Model SNDR
----------

The real-number model's SNDR testbench was run at the two passive
crossings, where the loop gain of the VCO pair leaves its budget, to see
whether the row sndr still holds there (``signoff sim benches/crossings.toml
model_sndr --corner CORNER``, no mismatch). It was not run at the other two
crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - loop_gain_b of the model
     - sndr_db
     - Row sndr (60 dB)
   * - ``ff_1p32V_105C_passives_wcs``
     - 0.8297
     - 67.55
     - meets
   * - ``ss_1p08V_m40C_passives_bcs``
     - 1.1897
     - 62.27
     - meets

Both are inside the 60 dB of the row and below the 70 dB of the stretch row,
as at the sign-off corners (note "Model SNDR: limited by the tuning table").
