vco_pair crossings: loop gain against the passives
==================================================

The loop gain b is the change of ``fp - fn`` for one coarse DAC step divided
by 16 / (22 T). The DAC step at the control nodes is a ratio of rppd values,
so it does not follow the corner. The VCO gain does. The transconductor's
gain follows 1/R of the rppd (through the reference current and the
degeneration), and the ring slope follows 1/C of the MIM node capacitors.

Failure
-------

On the extracted layout the ``vco_pair`` testbench gave b = 0.833 at
``ff_1p32V_105C_passives_wcs`` and b = 1.185 at
``ss_1p08V_m40C_passives_bcs``, against the budget of 0.85 to 1.15. The
schematic gave 0.876 and 1.260. Before the transconductor was resized for
headroom (see the note "vco_pair crossings: transconductor headroom at low
supply and high temperature") the figures were 0.837 and 1.168 extracted.

Cause
-----

Each passive crossing differs from one sign-off corner in the passives
alone, so the two effects can be read apart (extracted layout, sign-off
figures from the layout note):

==================  ==========  ==========
MOS, vdd, temp      rppd, MIM   rppd, MIM
                    wcs         bcs
==================  ==========  ==========
ss, 1.08 V, -40 C   0.884       1.185
ff, 1.32 V, 105 C   0.833       1.100
==================  ==========  ==========

Going from wcs to bcs passives raises b by a factor of 1.34 at ss and 1.32
at ff, and going from ss to ff MOS changes it by 0.94 with wcs and 0.93 with
bcs. The sign-off corners pair ss with wcs and ff with bcs, so the two
effects partly cancel there (0.884 and 1.100). The crossings stack the
passives on a MOS corner that no longer offsets them.

Proposed fix
------------

Resizing the ring or the transconductor scales b at every corner alike, so
it can centre the spread but not narrow it. The crossings span 0.833 to
1.185, a ratio of 1.42, and the budget allows 1.35 (0.85 to 1.15).

The SNDR budget of "huivcoadc architecture" (section Budgets) puts the
quantisation floor at 86 dB for b = 0.85 or 1.15 and at 73 dB for 0.7, so
0.833 and 1.185 should cost little. The first
step is therefore to run the real-number model at b = 0.833 and 1.185 once
it exists and read the SNDR. If that falls short of the row, a trim of the
vbp and vbn tails (switched fingers of the tail mirrors, set once at test)
would bring b back inside the budget.

Nothing is applied. Until then both passive crossings miss the loop gain
budget, by 0.017 and 0.035.

Runs
----

``signoff sim benches/crossings.toml vco_pair --corner CORNER``, with and
without ``--schematic``, at both passive crossings.
