vco_pair layout: rppd without EXTBlock
======================================

Every rppd of the VCO pair is placed with the kit's Magic generator
(``sg13g2::rppd``, ``bar 0``, no guard ring).

Failure
-------

The first LVS run found no resistor in the layout. signoff reported that the
resistor had no EXTBlock (111/0) and so was no device, and the counts were 0
rppd in the layout against every rppd of the schematic.

Cause
-----

The GDS style of the kit's Magic technology is meant to draw EXTBlock by
growing the resistor body into its poly heads, but it looks for that poly on
the active plane, where there is none, and writes nothing. Without EXTBlock
the kit's extraction does not recognise the body as an rppd.

Fix
---

The script gives every rppd cell a ``MASKHINTS_EXTBLOCK`` property, the cell's
bounding box grown by 0.18 um, which Magic writes to 111/0. Three details
matter:

- ``property`` takes the coordinates as separate arguments, in the current
  units (microns here). A single quoted list is stored empty.
- Magic refuses a command with more than 200 arguments, so the hints go on
  each resistor cell and not as one list on the top cell.
- Two EXTBlock areas must be 0.31 um apart (EXTB.b), so the two starving
  resistors of a tile sit 1.2 um apart.

Verification
------------

``signoff run signoff/vco_pair.toml`` reports ``188 devices and 29 ports
match`` for LVS and no DRC violation.
