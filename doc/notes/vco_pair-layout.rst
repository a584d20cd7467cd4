vco_pair layout
===============

The VCO pair is drawn by one Magic script, ``layout/vco_pair.tcl``. It places
the kit's own device generators through ``magic::gencell`` and wires them with
plain rectangles and single-cut via stacks. You build the GDS with::

    make layout

which runs Magic in batch mode in ``build/layout`` with a home folder of its
own and writes ``build/layout/vco_pair.gds``. ``make layout-png`` redraws
``doc/vco_pair_layout.png`` from it with KLayout. The sign-off configuration
of the drawn block is ``signoff/vco_pair.toml``.

The block is 134.9 um wide and 96.2 um high (12977 um2, the
``vco_pair.area_um2`` figure of ``signoff run signoff/vco_pair.toml``).

Floorplan
---------

The two rings sit in two rows of eleven tiles at an 11 um pitch, ring P above
ring N. Ring N is the mirror image of ring P about the ground rail that the
two rows share. Every stage is the same tile, from the ground rail outwards:

- the node capacitor (cap_cmim, 8.5 um square) with its bottom plate dropped
  onto the ground rail, so the 22 capacitors form one 2 x 11 array across the
  middle of the block,
- the starving NMOS and the switching NMOS,
- the metal3 links of the ring and the metal4 starving lines vbn and vbp,
- the switching PMOS and the starving PMOS in the tile's well,
- the supply rail with its well tie.

The two starving resistors run straight along the left edge of each tile
(16 um and 24 um, no bends and no series splits, so their contact heads are
exactly those of the schematic). The output node reaches the capacitor's top
plate through a stack from metal2 to TopMetal1 beside the plate.

The ring is folded. Stage k sits in slot 2k for k up to 5 and in slot 21 - 2k
above that, so every link spans one or two tiles and none runs back along the
whole row.
The links use three tracks (a for nodes 0 to 4, b and c alternating for
nodes 5 to 10). The tap buffer sits left of slot 0 and takes node 0 from
track a.

The bias circuits fill the lower third. From the bottom edge up:

- the reference source resistor RBD (108 um) along the bottom rail,
- the tail rows, 32 fingers of 2/4 um on ibias in two rows of 16 that face
  channel T between them,
- the degeneration resistors and the diode loads with their resistors,
- the transconductor row above channel G, inside a substrate guard ring,
- channel U and, in the well along the bottom of ring N, the mirror row and
  the two feeds. Each feed is drawn as six fingers of half the unit width,
  because a full-width finger would reach the supply rail of ring N.

Trunks on metal4 along the left edge bring vdd, vss and the four starving
lines to the rings.

Matching
--------

======================== ==========================================================
Group                    Arrangement
======================== ==========================================================
MGp, MGn, MGXp, MGXn     two units of 2 x 5.5 um each, one common centroid
                         (A B C E E C B A), shorted dummy units at both ends
RGp, RGn and RGXp, RGXn  each pair between two shorted dummy strips, mirror
                         symmetric
MT, MTX, MB, MBM         finger by finger in two rows, MTX pairs in the row
                         centres, MB and MBM at opposite corners, shorted dummies
MIp, MIn, MBD            finger by finger (P N P N ...), MBD at the end, shorted
                         dummies at both ends
Node capacitors          one 2 x 11 array, the same tile for every stage
======================== ==========================================================

The degeneration resistors are kept as one body each. Splitting each into two
series halves for a common centroid would add two contact heads, which the
kit's rppd model gives 70 Ohm each at 0.5 um width, to a 1456 Ohm body.

Results
-------

The figures below come from ``signoff sim signoff/huivcoadc.toml vco_pair
--corner CORNER`` on the extracted layout and, for comparison, from the same
command with ``--schematic``.

======================== ============= ============= ============= ============
Figure                   tt_1p20V_27C  ss_1p08V_m40C ff_1p32V_105C Budget
======================== ============= ============= ============= ============
ring rest frequency, MHz 4.27 (4.51)   2.75 (2.90)   5.70 (6.04)   3 to 6
loop gain b              1.021 (1.079) 0.884 (0.930) 1.100 (1.166) 0.85 to 1.15
control delay, ns        41.0 (38.5)   46.6 (43.5)   36.5 (35.4)   at most 50
======================== ============= ============= ============= ============

Schematic figures are in parentheses. The extracted ring nodes carry 6.7 to
8.2 fF of wiring each (10.0 fF on node 0, which also drives the tap buffer),
and the starving lines 44 to 60 fF, most of it to ground and to quiet nets.

Open items
----------

The slow corner rest frequency is below 3 MHz on the schematic and drops
further with the wiring, while the fast corner comes inside the budget (see
the note "vco_pair crossings: transconductor headroom at low supply and high
temperature"). The control delay at the slow corner keeps 3.4 ns of margin.
The ``kvco_match`` row waits for the real-number model.
