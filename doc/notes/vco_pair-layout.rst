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
  the two feeds.

Trunks on metal4 along the left edge bring vdd, vss and the four starving
lines to the rings.

Matching
--------

======================== ==========================================================
Group                    Arrangement
======================== ==========================================================
MGp, MGn                 four units of 2 x 5.5 um each, common centroid
                         (A B A B . . B A B A), shorted dummy units at both ends
MGXp, MGXn               one unit each in the centre of the same row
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
kit's rppd model gives 70 Ohm each at 0.5 um width, to a 624 Ohm body.

Results
-------

The figures below come from ``signoff sim`` of the ``vco_pair`` testbench on
the extracted layout (a scratch configuration that adds
``layout = "build/layout/vco_pair.gds"`` for vco_pair to the cells of
``signoff/huivcoadc.toml``) and, for comparison, on the schematic
(``signoff sim signoff/huivcoadc.toml vco_pair --corner CORNER``).

======================== ============= ============= ============= ============
Figure                   tt_1p20V_27C  ss_1p08V_m40C ff_1p32V_105C Budget
======================== ============= ============= ============= ============
ring rest frequency, MHz 4.19 (4.50)   2.66 (2.85)   5.71 (6.16)   3 to 6
loop gain b              0.988 (1.040) 0.907 (0.961) 1.013 (1.062) 0.85 to 1.15
control delay, ns        42.8 (41.9)   49.0 (48.3)   39.7 (37.9)   at most 50
======================== ============= ============= ============= ============

Schematic figures are in parentheses. The extracted ring nodes carry 6.4 to
7.9 fF of wiring each (9.5 fF on node 0, which also drives the tap buffer),
and the starving lines 42 to 57 fF, most of it to ground and to quiet nets.

Open items
----------

The slow corner rest frequency was already below 3 MHz on the schematic and
drops further with the wiring, while the fast corner comes inside the budget.
The control delay at the slow corner keeps 1 ns of margin. The configuration of the whole converter still
simulates the schematic of vco_pair, and the ``kvco_match`` row waits for the
real-number model.
