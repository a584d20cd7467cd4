Real-number model of the loop
=============================

``model/huivcoadc_model.sv`` is a real-number SystemVerilog model of the
whole converter for Icarus Verilog (``iverilog -g2012``). It contains the
very ``adc_logic`` of ``rtl/`` as ``u_logic`` and replaces every analog block
by its equation. The model benches take its parameters from block
simulations at their own corner and mismatch sample, so that a figure of the
model always belongs to one run.

Equations
---------

Each control node is the resistive summing node of its input resistor and
its 15 DAC elements. A selected element has its own conductance to vref,
and an element that is not selected its own conductance to ground. The
transconductor input is a gate and draws no current. The differential
control voltage reaches the rings through one first-order lag, whose time
constant is the control-path delay divided by ln 20, so that a step settles
into 5% within the delay. That is the definition of the delay in the VCO
pair testbench.

Each ring is a phase integrator over 22 states a cycle. Its frequency
follows a law built from a table of both rings' frequencies over the
differential control voltage. Table points where either ring is stopped are
dropped first (the model prints how many), and fewer than two remaining
points stop the simulation. For the remaining points :math:`v_0 < \dots <
v_{n-1}` with frequencies :math:`f_i` of one ring, widths :math:`h_i = v_{i+1}
- v_i` and secant slopes :math:`d_i = (f_{i+1} - f_i)/h_i`, each ring is a
cubic Hermite spline between the points and a straight line clamped at 0 Hz
beyond them:

.. math::

   f(v) = \begin{cases}
     \max\bigl(0,\ f_0 + m_0 (v - v_0)\bigr) & v < v_0 \\
     f_i + m_i s + \dfrac{3 d_i - 2 m_i - m_{i+1}}{h_i}\, s^2
       + \dfrac{m_i + m_{i+1} - 2 d_i}{h_i^2}\, s^3,
       \quad s = v - v_i & v_i \le v \le v_{i+1} \\
     \max\bigl(0,\ f_{n-1} + m_{n-1} (v - v_{n-1})\bigr) & v > v_{n-1}
   \end{cases}

   m_i = \frac{h_i d_{i-1} + h_{i-1} d_i}{h_{i-1} + h_i}, \qquad
   m_0 = \frac{(2 h_0 + h_1) d_0 - h_0 d_1}{h_0 + h_1}, \qquad
   m_{n-1} = \frac{(2 h_{n-2} + h_{n-3}) d_{n-2} - h_{n-2} d_{n-3}}{h_{n-3} + h_{n-2}}

The slope :math:`m_i` at a point is that of the parabola through the point
and its two neighbours, and at an end point that of the parabola through the
three end points (the secant when only two points remain), so the law is
continuous in slope through the points and exact for a quadratic. It is
local: a segment depends only on its own two points and their outer
neighbours, so one table point moves the law over at most two segments on
either side, and near an end also the tangent beyond it, and nowhere else. Beyond the outermost points a ring continues
along its end tangent and stops where that line reaches 0 Hz; the crossing is
a segment boundary of the law, so each segment is one polynomial of at most
third order for each ring.

Within a segment the lagged control difference relaxes as :math:`u(t) = a +
b\,e^{-t/\tau}` in the segment's coordinate, so the frequency is a cubic in
:math:`e^{-t/\tau}` and the phase in states gained over a step :math:`h` is
integrated in closed form:

.. math::

   \varphi(h) = 22 \Bigl( g_0 h + \tau \sum_{j=1}^{3} g_j \frac{1 - \delta^j}{j} \Bigr),
   \qquad g_j = \frac{b^j f^{(j)}(a)}{j!}, \qquad \delta = e^{-h/\tau}

A step ends where the lag leaves its segment. Node 0 of a ring crosses at
every multiple of 11 states, and the tap edge follows after the tap buffer
delay. At each rising clock edge the 11 sampler bits of each ring are formed
from its phase and presented after the sampler decision delay. Sampler k
compares nodes k and k+1 and toggles at k+0.5 and k+11.5 states, with the
odd samplers falling there, as the real samplers give them.

Note that the model has no sampler offset, no sampler metastability and no
common-mode dependence of the ring frequency.

Noise
-----

Two seeded Gaussian sources are added to the input, each drawn at the
rising clock edge and held for one sample. Each is sized so that its share
in the signal band equals its figure: the front-end noise from the noise
testbench (a .noise estimate), and the ring jitter estimate below. A value
of 0 turns either off. ``+model_seed=N`` sets the seed.

The ring jitter is estimated from the starving units of one ring stage. The
jitter deck sets up the front end of the noise testbench and offsets the
input until both control nodes sit at the rest point, about 0.55 V each. It
then reads the starving lines vbp_p and vbn_p there. Copies of the PMOS unit
(5.25u/0.5u over its 16u rppd) and of the NMOS unit (1u/1u over its 24u
rppd) are biased from noiseless sources at those line voltages, with their
drains at mid-supply, and a .noise run integrates the drain current noise
:math:`i_p` and :math:`i_n` of each unit from 1 Hz to 10 kHz. A ring period
is the sum of 22 half-stage delays, each inversely proportional to the
current :math:`I_p` or :math:`I_n` of its own unit, and the two rings are
independent, so the jitter referred to the input is

.. math::

   v_j = \frac{\sqrt{2}\, f_0}{K\, D} \cdot
         \frac{\sqrt{11 \left( (i_p/I_p)^2 + (i_n/I_n)^2 \right)}}{22}

with the rest frequency :math:`f_0` and the pair gain
:math:`K = d(f_p - f_n)/dv_d` at rest from the tuning table, and the divider
:math:`D = dv_d/dv_{in}` of the control nodes at c = 0 (about 0.64) from the
input resistors and DAC elements. Every unit is taken as noisy for the
whole period, although it conducts only while its stage switches, so the
figure overstates the jitter. The noise testbench leaves the units out, so
the two figures add without counting any noise twice. The estimate is
14.7 uVrms at tt_1p20V_27C, 13.3 uVrms at ss_1p08V_m40C and 16.0 uVrms at
ff_1p32V_105C (``jitter_uvrms`` of ``model_sndr``, ``signoff sim`` at each
corner without mismatch).

Interface
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Description
   * - ``clk``, ``rst_n``
     - clock and reset of the logic, inputs
   * - ``code[8:0]``, ``ovr``
     - output code and over-range flag of the logic
   * - ``sel_p[14:0]``, ``sel_n[14:0]``
     - DAC selects of the logic
   * - ``real vin``
     - differential input in volts, written by the testbench (``dut.vin = 0.2;``)
   * - ``tap_p``, ``tap_n``, ``ph_p[10:0]``, ``ph_n[10:0]``
     - the nets that feed ``u_logic``, which a testbench may force
   * - ``+model_params=PATH``
     - parameter file, required
   * - ``+model_seed=N``
     - seed of the noise sources, required

The model prints its loop gain b (the change of fp - fn for one coarse step
at zero input, against 16/(22 T)) at the start of every run.

Parameter file
--------------

Every line holds a key and its values, and ``#`` starts a comment. A missing
file, an unknown, repeated or missing key, a wrong count of values or a
garbled number stops the simulation with ``$fatal``.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Unit
   * - ``vcm``, ``vref``
     - input common mode, DAC reference
     - V
   * - ``rin_p``, ``rin_n``
     - input resistors
     - Ohm
   * - ``dac_g_high_p``, ``dac_g_low_p``, ``dac_g_high_n``, ``dac_g_low_n``
     - 15 element conductances each, at vref and at ground
     - S
   * - ``ctrl_delay``
     - control path, 5% settling after a DAC step
     - s
   * - ``tap_delay``
     - node 0 to tap buffer output
     - s
   * - ``decision_delay``
     - sampler decision
     - s
   * - ``tune_vd``, ``tune_f_p``, ``tune_f_n``
     - tuning table, 2 to 64 points in rising control voltage
     - V, Hz
   * - ``noise_uvrms``, ``jitter_uvrms``
     - input-referred noise in the band
     - uVrms
   * - ``band_hz``, ``sample_rate``
     - signal band and sample rate
     - Hz

``model/design.params`` holds the design targets of the plan. The model
locks on it at DC 0 and at plus and minus 0.2 V.

Block parameters
----------------

``benches/lib/model.tcl`` writes the decks of the block parameters, runs
them in the work folder of a command bench and writes one parameter file.
Every deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the VCO
pair is its extracted layout wherever the configuration has one. Each run
takes one of the machine's simulation slots (see the README).

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - dc
     - rin_pair and the dac level of the converter, both control nodes held at 0.45 V and at 0.65 V, the selects set by the coarse code from -8 to 7 as the logic sets them
     - rin_p, rin_n, element conductances
   * - step
     - VCO pair with its sampler-input and tap loads behind rin_pair and the dac, stepped from c = -1 to c = 0 at zero input
     - control-path delay, tap delay, and the two points that size the table levels
   * - table_1 to table_3
     - VCO pair with its sampler-input and tap loads, each control node driven around its rest voltage through an rppd of the input resistor in parallel with 15 elements (12.7 kOhm at tt)
     - tuning table
   * - noise
     - the front end of the noise testbench, sparse solver
     - noise_uvrms
   * - jitter
     - the front end of the noise testbench and one PMOS and one NMOS starving unit at the rest bias of the lines
     - jitter_uvrms
   * - sampler
     - one sampler with the clock buffer and 21 other samplers, 300 mV after 300 mV of the other sign (a 1 mV input is decided the wrong way by the offset of a mismatch sample; the 1 mV decision is the sampler testbench's figure)
     - decision_delay

The tuning table holds 18 levels of the control difference: every quarter
of a coarse step (10.67 mV) from -2 to +2 steps except rest itself, and
+/-3 steps. Rest is left out because the two rings run at one frequency
there and pull each other. Each level settles for 0.15 us and is counted
over at least 2.2 periods of the slower ring, rounded up to a whole number
of periods of the beat between the rings. The rings pull each other through
the supply and the wiring by about 0.1% of their frequency at that beat,
and over whole beat periods the pull averages out (counted over 0.5 us
instead, one level scattered by 2 kHz in fp - fn, over one beat by 0.1 to
0.3 kHz). Both frequencies are predicted for this from straight lines
through the two levels of the step deck, and a level predicted below
0.5 MHz is left out. The frequencies are counted over whole cycles of every
ring node, rising and falling, and the control difference is averaged over
the same window. A ring that runs fewer than two periods in its window
stops the bench within two steps of rest and drops the level beyond.

Each element's conductances come from its step between the two coarse
codes that switch it, at both held voltages, so an element is seen through
its own select and output wiring in the level netlist. The control-path
delay is taken from the two starving lines of ring P as in the VCO pair
testbench, averaged over one ripple period. These transients run at
``reltol=1e-3`` to keep the benches inside their CPU budget. Each deck draws
its own mismatch, so within one sample the DAC elements of the model come
from the dc deck and the tuning table from the table decks.

With ``--pair``, ``model_kvco`` takes the VCO pair alone (the configuration
of the drawn block): the table decks bias it from a 2 uA source of the
testbench instead of the bias reference, the step deck steps the driven
control difference from +21.3 to -21.3 mV, and the parameter file gives the
model no DAC element, so its control difference follows its input exactly.

Benches
-------

``model_kvco`` compares the model's VCO gain with the transistors at four
control points between table points, at 1.75 and 5.75 quarter steps on
either side of rest. Each gain is local: the change of fp - fn between two
levels a quarter step apart (1.25 and 2.25, 5.25 and 6.25 quarter steps),
simulated in the table decks on the transistors and taken the same way on
the model, which is held in reset with its noise off, its input set so that
its control difference matches each transistor level. ``error_pct`` is the
largest difference of the gains in percent (row kvco_match, 3%).

The same bench gives the shape of the law between table points:
``shape_pct`` is the largest difference of the model's fp - fn from the
transistors' at the four levels within one coarse step of rest, as a share
of the change of fp - fn over one coarse step around rest. The model's value
is moved along its own local gain to the transistor's control difference
first. The row kvco_shape holds it to 0.4%. At 60 dB, the SNDR of the row
sndr, the in-band error is 141 uVrms at the input. A misfit of the law
adds in-band error as the residue sweeps it, about 170 uVrms for each
percent of shape at tt_1p20V_27C (model_sndr with noise and jitter off:
71.5 dB on a table with a shape of 0.06 to 0.16% against 68.0 dB at 0.25 to
0.35%, and 73.7 dB once the table is smoothed). A misfit of 0.4% adds at
most 72 uVrms, a quarter of the error power at 60 dB, so the row sndr moves
by at most 1 dB because of the law.

``model_sndr`` runs the model over 2^15 samples with a -6 dBFS tone in bin
17 (1037.6 Hz) and prints ``sndr_db``, the loop gain ``loop_gain_b`` and
the noise and jitter it used.
