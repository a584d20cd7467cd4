Mismatch of the DAC and the samplers
====================================

Two parts of the converter depend on matching. The 30 DAC elements set the
size of every coarse step, so their errors enter the code as DAC
nonlinearity. The 22 samplers decide which ring node leads, so their offsets
move the phase boundaries. Both are measured on transistors with the kit's
mismatch models. The two testbenches have no row in the sign-off
configuration and only print their figures, for the real-number model to
take over.

Every figure comes from the schematics (the sampler with its estimated wire
loads), not from an extracted layout. You start a mismatch run with
``--samples``. Sample N draws with seed N at every corner, so the same sample
gives the same devices at tt, ss and ff.

DAC elements
------------

The drawn front end, whose elements are nine rppd units each, has its own
mismatch testbench, ``dac_mismatch`` of ``signoff/frontend.toml``
(``benches/frontend_dac_mismatch.sp``), on the extracted array. It holds the
control nodes at rest and finds each element's conductance from the change
of the control-node current when that element alone is switched. Over five
samples the sigma is 0.081% to 0.109% and the largest element error 0.187%
to 0.265% (note "frontend: DAC element mismatch at the budget"). The rest of
this section describes the testbench of the dac level, which the converter
still simulates, and its figures.

``benches/dac_mismatch.sp`` repeats the 30 elements of the dac level (one
dac_cell instance each, switch included) and ties both inputs of rin_pair to
the 0.6 V common mode. Each element output reaches its control
node through its own 0 V source, so its current is read while all 30 elements
and the input resistor load the node. The gate of the transconductor draws
no DC current and is left out.

A DC sweep steps through 15 rotations of the select pattern. Rotation r puts
elements r to r+6 (modulo 15) of the P side and r to r+7 of the N side at
vref, so the count of high elements is that of coarse code 0 in every
rotation, and every element is seen in both states with its control node at
rest (0.536 V on the P side and 0.557 V on the N side). Rotation 0 is the
converter's own pattern at c = 0.

For each element the testbench takes its conductance in the high state,
I / (vref - v(ctrl)), and in the low state, -I / v(ctrl), averaged over the
rotations in that state. Its step weight is the change of its current when it
switches at the mean rest voltage of its side. Every error is taken against
the mean of the same side, because a common shift of one side only moves the
loop gain.

Run it with::

    signoff sim signoff/huivcoadc.toml dac_mismatch --corner tt_1p20V_27C --samples 5

=============================  =====================================================
Figure                         Meaning
=============================  =====================================================
dac_error_p0_pct to _n14_pct   step weight error of each element against its side
dac_error_high_*, _low_*       conductance error of each element in one state
dac_error_max_pct              largest step weight error of the 30
dac_error_sigma_pct            standard deviation of the 30 step weight errors
                               (28 degrees of freedom after the two side means)
dac_error_state_max_pct        largest conductance error in either state
dac_switch_high_max_pct        largest PMOS drop against the element drop
dac_switch_low_max_pct         largest NMOS drop against the element drop
dac_r_high_p_kohm and similar  mean element resistance with its switch, one state
ctrl_p_rest_v, ctrl_n_rest_v   mean control-node voltage over the rotations
=============================  =====================================================

The first line of the deck is a comment, so the deck can also be included
after $SIGNOFF_HEADER and $SIGNOFF_NETLIST in a command testbench. It holds
nothing that depends on the corner.

DAC figures
~~~~~~~~~~~

Without mismatch every error is below 3e-5%, which is the numerical floor of
the sweep. With mismatch the errors change from sample to sample as expected.
The high and the low state of one element differ by at most 0.005%, so the
spread comes from the rppd elements and not from their switches. The same
five samples at ss_1p08V_m40C and ff_1p32V_105C gave the same errors to
within 0.001%.

======  =============  ===========  ===============  ===============
Sample  sigma (%)      largest (%)  switch high (%)  switch low (%)
======  =============  ===========  ===============  ===============
1       0.096          0.221        0.077            0.060
2       0.086          0.156        0.075            0.059
3       0.078          0.223        0.076            0.059
4       0.099          0.322        0.076            0.060
5       0.111          0.217        0.076            0.060
======  =============  ===========  ===============  ===============

Pooled over the five samples (140 degrees of freedom) the element sigma is
0.094%, against the design budget of 0.1%. The budget is met by the estimate
but without margin, because the upper end of a 90% confidence interval is
0.105%. Halving the sigma would take an element four times the area (1 um
wide), which also puts four times the element capacitance on the control
nodes, where the control path at ss already takes 48.3 ns of its 50 ns.

The switch budget (0.1% of the element in either state) is met at every
corner with the 10u switch: the largest share over the five samples is
0.062% at tt and 0.066% at ss_1p08V_m40C, and without mismatch the worst
state gives 0.058%, 0.064% and 0.066% at tt, ss and ff. The notes "dac switch
resistance" and "dac crossings: switch share with the bcs rppd" tell how the
switches got there. The element tables below were taken with the earlier 8u
switch, and the rerun with 10u gives the same errors to the third decimal
(sample 1 of tt, every element) and the same pooled sigma of 0.094%.

The mean element resistance with its switch is 532.06 kOhm high and 531.97
kOhm low at tt_1p20V_27C, 579.68 and 579.56 kOhm at ss_1p08V_m40C, and
486.33 kOhm in both states at ff_1p32V_105C.

Element errors
~~~~~~~~~~~~~~

Each table is one sample of
``signoff sim signoff/huivcoadc.toml dac_mismatch --corner tt_1p20V_27C --samples 5``,
with the step weight error of every element in percent of the mean of its
side. Element k is driven by sel_pk or sel_nk.

Sample 1 (seed 1), largest 0.221%, standard deviation 0.096%:

=======  ======  ======
Element  P (%)   N (%)
=======  ======  ======
0        +0.135  +0.002
1        -0.059  -0.098
2        +0.088  +0.147
3        +0.064  -0.221
4        +0.061  -0.066
5        -0.090  -0.063
6        -0.181  +0.044
7        -0.124  +0.011
8        -0.020  +0.023
9        +0.043  -0.031
10       -0.061  -0.072
11       -0.065  +0.090
12       +0.039  +0.024
13       +0.154  +0.104
14       +0.015  +0.104
=======  ======  ======

Sample 2 (seed 2), largest 0.156%, standard deviation 0.086%:

=======  ======  ======
Element  P (%)   N (%)
=======  ======  ======
0        -0.115  +0.156
1        -0.030  -0.082
2        +0.084  -0.139
3        -0.048  -0.081
4        +0.031  -0.018
5        +0.149  -0.116
6        +0.029  +0.053
7        -0.008  +0.126
8        -0.115  +0.110
9        -0.007  -0.026
10       +0.101  -0.069
11       +0.035  -0.083
12       -0.021  +0.093
13       +0.006  +0.025
14       -0.092  +0.051
=======  ======  ======

Sample 3 (seed 3), largest 0.223%, standard deviation 0.078%:

=======  ======  ======
Element  P (%)   N (%)
=======  ======  ======
0        -0.051  +0.010
1        +0.000  +0.032
2        -0.031  +0.018
3        +0.049  -0.104
4        -0.049  +0.223
5        +0.018  +0.002
6        +0.124  -0.156
7        -0.099  -0.108
8        -0.049  -0.017
9        -0.012  +0.032
10       +0.034  -0.042
11       -0.016  -0.012
12       -0.024  +0.124
13       +0.070  -0.063
14       +0.037  +0.061
=======  ======  ======

Sample 4 (seed 4), largest 0.322%, standard deviation 0.099%:

=======  ======  ======
Element  P (%)   N (%)
=======  ======  ======
0        +0.018  -0.005
1        +0.071  -0.207
2        -0.140  -0.030
3        -0.034  -0.047
4        +0.015  -0.019
5        -0.008  +0.067
6        +0.018  +0.037
7        +0.047  +0.322
8        -0.075  +0.091
9        +0.087  -0.143
10       -0.135  -0.053
11       +0.047  -0.012
12       -0.007  +0.024
13       +0.097  -0.092
14       -0.001  +0.067
=======  ======  ======

Sample 5 (seed 5), largest 0.217%, standard deviation 0.111%:

=======  ======  ======
Element  P (%)   N (%)
=======  ======  ======
0        +0.012  -0.019
1        +0.109  -0.101
2        +0.182  -0.016
3        -0.134  -0.044
4        -0.104  -0.109
5        -0.095  +0.070
6        +0.071  -0.188
7        -0.053  +0.178
8        +0.137  -0.075
9        +0.013  +0.035
10       -0.078  +0.000
11       -0.097  +0.005
12       +0.192  +0.048
13       -0.217  +0.097
14       +0.062  +0.120
=======  ======  ======

Samplers
--------

``benches/sampler_offset.sp`` finds the input-referred offset of one sampler,
the difference inp - inn at which q changes its decision. The sampler is
clocked through clk_buf at 2 MS/s from the same segmented clock source as
the sampler testbench, and its inputs come through the same ring-node model
(100 fF held through 100 kOhm rppd). The other 21 samplers on the clock are
replaced by a 4.5u x 4.5u cap_cmim, which gives the same clock edge (74 ps
rising against 73 ps with the 21 samplers), because the 21 samplers made
each run many times slower.

The difference steps up by one level a clock cycle and then back down, and
moves in the middle of the low phase. The threshold on the way up is placed
after the count of low decisions, and on the way down after the count of high
decisions, so a decision that toggles near the threshold moves the result by
its mean. The offset is the mean of the two. A coarse search in 8 mV steps
covers ±240 mV, and a fine one in 0.5 mV steps covers ±8 mV around the coarse
result, so each offset is known to ±0.25 mV. The fine search relies on the
mismatch being kept across ``reset``, which holds, because every fine search
found its threshold inside its window.

The search runs at the two common modes where adjacent ring nodes cross. In a
copy of the vco_pair testbench with slope measures added (kept out of the
repository), run at tt_1p20V_27C and c = 0, np0 and np1 crossed at 0.235 V (0.2 vdd) while np0 fell and at 0.881 V
(0.73 vdd) while it rose. The difference of the two nodes moved at 109 mV/ns
and 114 mV/ns there (each node alone at about 52 mV/ns), and the ring period
was 242 ns, so one phase state lasts 11.0 ns. At ss_1p08V_m40C the crossings
were at 0.18 and 0.75 vdd and the difference moved at 65 mV/ns.

Run it with::

    signoff sim signoff/huivcoadc.toml sampler_offset --corner tt_1p20V_27C --samples 5

========================  ===========================================================
Figure                    Meaning
========================  ===========================================================
offset_cm20_mv            offset at 0.2 vdd, positive when inp must be higher to set q
offset_cm73_mv            offset at 0.73 vdd
hysteresis_cm20_mv, _73   threshold on the way up less the one on the way down
extra_flips_cm20, _73     toggles of q in the fine search beyond the two expected
search_misses             searches whose threshold fell outside their window
========================  ===========================================================

Sampler figures
~~~~~~~~~~~~~~~

Without mismatch the offset is 0.25 mV at both common modes, within one
step of the fine search. Each row below is one sample of the run above.
The time shift is the offset divided by the slope of the node difference at
that crossing.

======  ===============  =========  ===============  =========  ===========
Sample  offset 0.2 vdd   shift      offset 0.73 vdd  shift      extra flips
======  ===============  =========  ===============  =========  ===========
1       50.75 mV         0.47 ns    31.75 mV         0.28 ns    0, 0
2       -32.25 mV        -0.30 ns   -27.25 mV        -0.24 ns   0, 0
3       38.75 mV         0.36 ns    33.75 mV         0.30 ns    0, 0
4       -82.5 mV         -0.76 ns   -85.25 mV        -0.75 ns   0, 0
5       1.25 mV          0.01 ns    71.75 mV         0.63 ns    0, 0
======  ===============  =========  ===============  =========  ===========

The standard deviation of the five samples is 54 mV at 0.2 vdd and 62 mV at
0.73 vdd, so 0.50 ns and 0.54 ns of time shift. No search missed, no fine
search toggled beyond the two expected flips, and the hysteresis was at most
one fine step (0.5 mV, sample 4 at 0.2 vdd).

The sampler has an NMOS and a PMOS input pair, both of minimum size (note
"sampler: wrong sign at the low ring crossing"). At 0.2 vdd the PMOS pair
decides and at 0.73 vdd the NMOS pair does, so the two crossings now spread
alike. The sampler with a 0.15u/0.5u NMOS pair alone gave 109 mV at 0.2 vdd,
where its pair was in weak inversion, and 38 mV at 0.73 vdd, with seeds 1 to
5 of the testbench as it was then. The worst time shift fell from 1.42 ns to 0.76 ns. With five
samples a standard deviation is known only to within about a factor of two
(90 % interval), so the rise at 0.73 vdd is not resolved by these runs,
although the smaller pair makes one likely.

Against the budgets:

* The kick budget (under 5 mV on a 100 fF node) corresponds to about 0.1 ns
  at 52 mV/ns. The offsets above are about ten times larger in voltage and
  five times larger in time, so the offset, not the kick, sets the timing
  error of a sampler.
* The decision budget (1 mV within 50 ns) is checked by the sampler
  testbench without mismatch, from 0.2 to 0.75 vdd. The largest time shift
  above, 0.76 ns, is 1.5% of that budget and 7% of a phase state at tt. A
  shift of a whole state would put two neighbouring samplers out of order,
  so the margin is about a factor of fourteen.
* The design budget has no limit for the offset. Each sampler's shift is a
  fixed error of one phase boundary and enters the code like the phase
  quantisation error, so the model has to carry it per sampler to tell what
  it costs in SNDR.

Converter offset
----------------

The offset of the whole converter is the mean code of the zero level of
``top_dc`` on transistors with the logic in co-simulation, 32 recorded
samples after 16 settling ones, with the VCO pair extracted. ``make
offset-mismatch`` runs that level alone at the typical corner, nominal and
at five mismatch samples.

======  ===========
Sample  offset_lsb
======  ===========
none    0.000
1       0.875
2       0.031
3       0.219
4       -1.062
5       -0.281
======  ===========

These runs were made before the corner-crossing repairs of the sampler and
the VCO pair and were not repeated after them. The sigma over the five
samples is 0.71 LSB, about 3.0 mV at the input
(4.17 mV an LSB). The untrimmed offset row reports it without a limit.
