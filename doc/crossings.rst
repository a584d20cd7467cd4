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
the library, the SPICE options and the testbenches of the sign-off
configuration but no rows, so the locked limits are untouched and signoff
judges nothing there. You compare each figure with the row that holds it at
the sign-off corners, as the tables below do.

Running the crossings
---------------------

``make crossings`` builds the netlists and runs every testbench of
``CROSSING_BENCHES`` (in ``mk/crossings.mk``) at every corner of the
crossings configuration, one run at a time. Each run leaves its deck and log
in ``build/signoff/crossings/BENCH/CORNER``, and the target ends by listing
the runs that did not complete. To run one testbench at one crossing, use::

   signoff sim benches/crossings.toml bias_startup --corner ss_1p32V_m40C

To add a block, append its testbench to ``CROSSING_BENCHES`` and to the
crossings configuration, and give it a section here.

bias_ref
--------

The testbench is ``bias_startup``. It ramps the supply in 1 us with the
vco_pair as load, releases a second copy from the zero-current state with the
supply up, and ramps a third copy in 1 ms. The rows that judge it at the
sign-off corners are ``startup`` (``settle_us`` at most 20 us) and
``bias_ramp_current``, ``bias_release_current`` and
``bias_slow_ramp_current`` (``ibias_ua``, ``release_ua`` and
``slow_ramp_ua`` within 1.2 uA to 3.3 uA). All figures are from the
schematic. The crossing rows come from ``make crossings``, the sign-off
corners from ``signoff sim signoff/huivcoadc.toml bias_startup --corner
CORNER``, on the same design.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us
     - restart_us
     - ibias_ua
     - release_ua
     - slow_ramp_ua
     - Result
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
     - 1.23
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
     - 1.06
     - 2.103
     - 2.103
     - 2.103
     - meets every row
   * - ``ss_1p08V_m40C_passives_bcs``
     - 1.34
     - 0.21
     - 1.768
     - 1.769
     - 1.769
     - meets every row

The reference starts in every case at every crossing. The sign-off corners
remain the extremes of the bias current, because cold and a high rppd sheet
both lower it, and the slow corner takes both while the fast corner takes the
opposite pair. The supply moves the current by about 3 % between 1.08 V and
1.32 V at ff and 105 C. The four crossing runs took 501 s of CPU time in
all.
