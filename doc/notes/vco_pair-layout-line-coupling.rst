vco_pair layout: starving-line coupling
=======================================

The four starving lines (vbp_p, vbn_p, vbp_n, vbn_n) run from the mirror and
transconductor drains through channel U and the trunks on the left edge to
every tile of their ring.

Failure
-------

On the first extractions that passed LVS, the control delay of the
``vco_pair`` testbench at ss_1p08V_m40C was 49.98 ns and then 50.04 ns
against the 50 ns budget (48.3 ns on the schematic). The ring nodes carried
about 9 fF of wiring each, 2.4 fF of it to vbn_p.

Cause
-----

Channel U had the four lines on neighbouring tracks at a 0.6 um pitch. The
extraction gave 19.7 fF between vbn_p and vbn_n and 18.7 fF between vbp_p and
vbp_n. The P and N lines move in opposite directions on a differential step,
so these capacitances count about twice. The trunks of vbp_p and vbn_p, which
also move in opposite directions, ran side by side as well, and the first
ring link track ran 0.4 um from vbn in every tile.

Fix
---

- Channel U puts a quiet net (a source node of the mirror or of the feeds)
  between lines that move apart, at a 0.7 um pitch, with vbn_p and vbn_n
  next to the mirror row so that its nine drain straps are short.
- The ground trunk runs between the vbp_p and vbn_p trunks.
- The diode loads moved from the right end of the block to the left, so the
  vbn tracks end at the mirror row.
- In the tiles the starving lines run on metal4 and the links on metal3,
  1.6 um from them and 1.2 um apart.

The P-to-N couplings dropped to 2.5 fF or less and the lines to 42 to 57 fF.
The ring nodes carry 6.4 to 7.9 fF (9.5 fF on node 0).

Verification
------------

On the extracted layout the control delay is 49.0 ns at ss_1p08V_m40C and
42.8 ns at tt_1p20V_27C (``signoff sim`` of the ``vco_pair`` testbench).
