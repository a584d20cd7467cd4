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
testbench (a .noise estimate), and a ring jitter of 15 uVrms input-referred,
which is an estimate of the plan and is not simulated. A value of 0 turns
either off. ``+model_seed=N`` sets the seed.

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
them three at a time in the work folder of a command bench and writes one
parameter file. Every deck includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so the VCO pair is its extracted layout wherever the
configuration has one.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - dc
     - rin_pair and the dac level of the converter, both control nodes held at 0.45 V and at 0.65 V, the selects set by the coarse code from -8 to 7 as the logic sets them
     - rin_p, rin_n, element conductances
   * - tune_high, tune_rest, tune_low
     - VCO pair with its sampler-input and tap loads behind rin_pair and the dac, at coarse codes 3 to -4 with the inputs at vcm
     - tuning table from -150 to +150 mV, control-path delay at the c = -1 to 0 step, tap delay
   * - noise
     - the front end of the noise testbench, sparse solver
     - noise_uvrms
   * - sampler
     - one sampler with the clock buffer and 21 other samplers, 300 mV after 300 mV of the other sign (a 1 mV input is decided the wrong way by the offset of a mismatch sample; the 1 mV decision is the sampler testbench's figure)
     - decision_delay

Each level of the tuning decks holds 1 us (1.25 us at codes 2 and -3, 1.5 us
at 3 and -4), and its frequencies are counted after 0.25 us over whole
cycles of every ring node, rising and falling, so that a ring of about
1.4 MHz still shows a whole cycle on some node. The control voltage is
averaged over the same window. A ring with no whole cycle on any node is
entered as stopped. Each element's
conductances come from its step between the two coarse codes that switch it,
at both held voltages, so an element is seen through its own select and
output wiring in the level netlist. The control-path
delay is taken from the two starving lines of ring P as in the VCO pair
testbench, averaged over one ripple period. These transients run at
``reltol=1e-3`` to keep the benches inside their CPU budget. Each deck draws
its own mismatch, so within one sample the DAC elements of the model come
from the dc deck and the tuning table from the tuning decks.

Benches
-------

``model_kvco`` runs the block decks and, beside them, the VCO pair at c = 0
with the inputs at 8, 58, -58 and -8 mV, which puts two control points near
vd = 0 and -43 mV, halfway between points of the table, each stepped by
about 32 mV. The model runs held in reset, where the logic keeps c = 0, at
the same inputs, each held four times as long because the model has only its
tap edges to count. On both, the gain is the change of fp - fn per volt of
the control difference, with the frequencies counted over whole cycles after
the same 0.25 us of settling. ``error_pct`` is the larger magnitude of the two relative
errors.

``model_sndr`` runs the block decks of its corner and sample, then the model
on a 0.2 V tone in bin 17 of a 2^15-sample record at 2 MS/s (1037.6 Hz),
after 256 settling samples. It prints ``sndr_db`` from ``spectrum::sndr``
over 10 kHz, ``loop_gain_b`` and ``record_samples``.
