noise crossings: testbench voided on the extracted VCO pair
===========================================================

Failure
-------

With the VCO pair simulated from its extracted layout, every run of the
``noise`` testbench failed with ``Error: RHS "sqrt(feed_p^2 + ...)"``. It was
run at the four crossings of ``benches/crossings.toml`` and at
``tt_1p20V_27C`` of ``signoff/huivcoadc.toml``, where signoff reported the
``noise`` row as not measured.

Cause
-----

After the total, the testbench refers every contributor to the input by its
device name in the vco_pair schematic, for example
``onoise_total_n.xvco.xmgp.nsg13_lv_nmos``. The extracted netlist names its
devices X0, X1 and so on, and splits multi-finger devices into one device a
finger, so none of those vectors exist. ngspice reports each as an error,
and any ngspice error voids the run. The total (``vn_uvrms``) is printed
before the first error and is correct, but signoff does not take it.

Fix
---

``benches/noise.sp`` keeps only what the row needs (``ibias_ua``, the
operating point, ``vn_uvrms`` and ``line_gain_v_per_v``) and the
contributors outside the VCO pair, whose names are the same in both views.
The breakdown by device moved to ``benches/noise_contributors.sp``, which
runs on the schematic from its own configuration
(``benches/schematic.toml``, ``make noise-contributors``). The sign-off run
judges the extracted pair.

The crossing figures of the ``noise`` row below were taken with
``--schematic`` before this fix.

Runs
----

- ``signoff sim benches/crossings.toml noise --corner CORNER`` at the four
  crossings
- ``signoff sim signoff/huivcoadc.toml noise --corner tt_1p20V_27C``
