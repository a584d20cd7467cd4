bias_ref layout
===============

The bias reference is drawn by one Magic script, ``layout/bias_ref.tcl``,
which places the kit's device generators through ``magic::gencell`` with the
helpers of ``layout/shapes.tcl`` and wires them with plain rectangles and
single-cut via stacks. You build the GDS with::

    make layout

which writes ``build/layout/bias_ref.gds``. The sign-off configuration of the
drawn block is ``signoff/bias_ref.toml``. It judges the reference and the
drawn VCO pair together, because the start-up row is simulated with the
extracted pair as load.

The block is 44.0 um wide and 45.3 um high (1993 um2, the
``bias_ref.area_um2`` figure).

Floorplan
---------

Every device is a single finger, and the rows are joined by horizontal
metal2 channels that the terminals reach on vertical metal1 straps. Straps
that must pass over metal1 use metal3. From the bottom edge up, the block
contains:

- the ground rail with its substrate tie,
- R1, folded into four series strips of 30.5 um between two dummy strips,
- channel A (vss, degen, drain2),
- the pair row, M1 in the centre of the eight 8u/2u units of M2, gates up,
- channel B (vss, ngate, drain2, pgate, startup),
- the cascodes M3 and M4, the sense device M10 and the kick device M11,
  gates up,
- channel C (cascode, ngate, startup, pgate, ibias),
- the PMOS mirror row in the well, gates down, sources on the supply rail
  above it,
- the pull-up M9 and above it M8, both lying along the block between the
  two supply rails.

Substrate ties run along the bottom rail and up both sides of the NMOS rows,
and a tie column beside M11, strapped to the vss track of channel B, keeps
every part of the cascode row within the kit's 20 um of a tie (LU.b, note
"bias_ref layout: substrate tie of the start-up kick device").
The well is tied under both supply rails. The ports are labelled in the top
cell on metal (``vss`` and ``vdd`` on their rails in metal1, ``ibias`` at the
left end of its channel C track in metal2).

Matching
--------

================ ==============================================================
Group            Arrangement
================ ==============================================================
M1, M2           one row of nine 8u/2u units (four M2, M1, four M2), the drains
                 of the M2 units facing outwards on both sides, a shorted
                 dummy unit at each end
M5, M6, M7       one row of 2u/4u units (M7, M5, M6, M7), the drains facing
                 outwards, a shorted dummy at each end
R1               four straight 30.5u/0.5u strips in series, a shorted dummy
                 strip above and below
================ ==============================================================

The schematic keeps M2 as one device of eight fingers and M7 as one of two.
LVS merges the drawn units as parallel devices and the four strips of R1 as
series resistors, so the schematic is unchanged. The three extra joints of
R1 add six contact heads to the resistor, which lowers the output current by
about 0.7 % at the typical corner.

Results
-------

``signoff run signoff/bias_ref.toml`` matches 12 devices and 3 ports and
finds no DRC violation. The start-up testbench (``bias_startup``, a 1 us
supply ramp with the drawn VCO pair as load) gives the figures below on the
extracted netlists, in the CI run of 50e16a4.

============= ================ ================ ===================
Corner        ``settle_us``    ``ibias_ua``     ``supply_ua``
============= ================ ================ ===================
tt_1p20V_27C  1.614            2.022            106.3
ss_1p08V_m40C 1.387            1.413            69.3
ff_1p32V_105C 1.195            2.649            148.2
============= ================ ================ ===================

The start-up row allows at most 20 us. On the schematic of the reference
with the same drawn VCO pair, the typical corner gives 1.613 us and
2.037 uA.
