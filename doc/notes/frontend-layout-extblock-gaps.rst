frontend layout: EXTBlock gaps between strip cells
==================================================

The resistor array of the front end is drawn as one rppd cell for every
cluster of three units, one for the two input strips of a row and one for
each dummy, all on the array pitch of 0.98 um. Each element then has cells
of its own, so the length of one element can be changed alone.

Failure
-------

DRC reported 96 ``EXTB.b`` errors (EXTBlock space or notch below 0.31 um),
each a slit the full height of a row between two neighbouring cells. LVS
matched.

Cause
-----

``mark_resistors`` gives every rppd cell an EXTBlock hint, its Magic
bounding box grown by 0.18 um, which ends 0.43 um from the centre of the
cell's outer strip. Neighbouring strips of two cells are 0.98 um apart, so
the two hints leave a gap of 0.12 um. The kit's GDS style grows and shrinks
EXTBlock by 0.155 um to close such gaps, but it adds the hints after that
step, so they are written as they are.

Fix
---

The script puts one more hint on the top cell for each row, from 0.43 um
outside the left dummy to 0.43 um outside the right dummy and 0.33 um beyond
the contact heads, the same margins as the hints of the cells. DRC then shows
zero errors.

Runs
----

``make build/layout/frontend.gds`` and ``signoff run CONFIG --only drc,lvs``
on a configuration that lists the cell alone.
