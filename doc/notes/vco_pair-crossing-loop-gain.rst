vco_pair crossings: loop gain against the passives
==================================================

The loop gain b is the change of ``fp - fn`` for one coarse DAC step divided
by 16 / (22 T). The DAC step at the control nodes is a ratio of rppd values,
so it does not follow the corner. The VCO gain does. The transconductor's
gain follows 1/R of the rppd (through the reference current and the
degeneration), and the ring slope follows 1/C of the MIM node capacitors.

Failure
-------

On the extracted layout the ``vco_pair`` testbench gave b = 0.837 at
``ff_1p32V_105C_passives_wcs`` and b = 1.168 at
``ss_1p08V_m40C_passives_bcs``, against the budget of 0.85 to 1.15. The
schematic gave 0.877 and 1.244.

Cause
-----

Each passive crossing differs from one sign-off corner in the passives
alone, so the two effects can be read apart (extracted layout, sign-off
figures from the layout note):

==================  ==========  ==========
MOS, vdd, temp      rppd, MIM   rppd, MIM
                    wcs         bcs
==================  ==========  ==========
ss, 1.08 V, -40 C   0.907       1.168
ff, 1.32 V, 105 C   0.837       1.013
==================  ==========  ==========

Going from wcs to bcs passives raises b by a factor of 1.29 at ss and 1.21
at ff, and going from ss to ff MOS lowers it by 0.92 with wcs and 0.87 with
bcs. The sign-off corners pair ss with wcs and ff with bcs, so the two
effects partly cancel there (0.907 and 1.013). The crossings stack them.

Proposed fix
------------

Resizing the ring or the transconductor scales b at every corner alike, so
it can centre the spread but not narrow it. The crossings span 0.837 to
1.168, a ratio of 1.40, and the budget allows 1.35 (0.85 to 1.15).

The SNDR budget of "huivcoadc architecture" (section Budgets) puts the
quantisation floor at 86 dB for b = 0.85 or 1.15 and at 73 dB for 0.7, so
0.837 and 1.168 should cost little. The first
step is therefore to run the real-number model at b = 0.837 and 1.168 once
it exists and read the SNDR. If that falls short of the row, a trim of the
vbp and vbn tails (switched fingers of the tail mirrors, set once at test)
would bring b back inside the budget.

Nothing is applied. Until then both passive crossings miss the loop gain
budget, by 0.013 and 0.018.

Runs
----

``signoff sim benches/crossings.toml vco_pair --corner CORNER``, with and
without ``--schematic``, at both passive crossings.
