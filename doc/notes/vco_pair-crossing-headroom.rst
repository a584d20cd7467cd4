vco_pair crossings: transconductor headroom at low supply and high temperature
==============================================================================

The vbp pair (MGp, MGn) takes its drain voltage from the feed diodes. Each
line sits at vdd less the drop across RFp or RFn and the source-gate voltage
of MFp or MFn, and the pair sources sit one gate-source voltage below the
control nodes, which rest at 0.536 V and 0.557 V at every corner.

Failure
-------

At ``ff_1p08V_105C`` the ``vco_pair`` testbench gave a loop gain of 0.590 on
the extracted layout and 0.479 on the schematic, against the budget of 0.85
to 1.15. The ``noise`` testbench gave 53.2 uVrms on the schematic against the
40 uVrms of the ``noise`` row, with a line gain of 1.61 V/V where the other
crossings give 2.9 to 3.1 V/V.

Cause
-----

The vbp pair is in triode. The operating point of the ``noise`` testbench on
the schematic shows:

=================================  ===================  ================================
Figure                             ``ff_1p08V_105C``    ``ff_1p32V_105C_passives_wcs``
=================================  ===================  ================================
vbp_p, vbp_n                       0.412 V, 0.395 V     0.705 V, 0.644 V
src_p, src_n                       0.355 V, 0.356 V     0.394 V, 0.399 V
drain-source of MGp, MGn           57 mV, 39 mV         311 mV, 245 mV
gm of MGp, MGn                     0.50 mS, 0.46 mS     0.46 mS, 0.56 mS
gds of MGp, MGn                    0.29 mS, 0.59 mS     25 uS, 34 uS
=================================  ===================  ================================

PSP gives a saturation voltage of about 0.15 V for these devices. Three
things meet at this crossing. The supply is low, the bias current is high
(2.58 uA, so 62 uA in the vbp tail), and the gate-source voltage of the pair
is small at ff and 105 C, which lifts its sources. The feed diode then needs
0.59 V at 30 uA and RFp drops 78 mV, so the lines end 0.1 V below where the
pair would saturate. The sign-off corners never combine these, because the
fast corner has 1.32 V and the slow corner a low current.

Proposed fix
------------

The lines need about 0.1 V more at this crossing. In an operating-point
trial on a copy of the schematic netlist, with MFp, MFn and every PMOS
starving unit twice as wide (so the mirror ratio holds), the pair kept
149 mV and 99 mV (gds 43 uS and 110 uS), and at three times the width
175 mV and 124 mV. The starving units load the vbp lines with twice or three
times the gate area, though, and the control delay at ``ss_1p32V_m40C`` is
already 48.6 ns of its 50 ns, so the control path must be rerun at the slow
corners with any such change. A reference current that rises less with
temperature would help as well, because the tail current is what the feed
diodes must carry at 105 C.

The fix is not applied. Until it is, ``ff_1p08V_105C`` misses the loop gain
budget and the ``noise`` row.

Runs
----

- ``signoff sim benches/crossings.toml vco_pair --corner ff_1p08V_105C``,
  with and without ``--schematic``
- ``signoff sim benches/crossings.toml noise --corner ff_1p08V_105C
  --schematic``, and the same corner on the extracted layout, which printed
  43.2 uVrms before the run was voided (see the note "noise crossings:
  testbench voided on the extracted VCO pair")
- the operating-point trials, on copies of the schematic run's deck with a
  plain ``op`` in place of the noise analysis
