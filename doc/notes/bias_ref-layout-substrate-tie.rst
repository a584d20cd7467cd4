bias_ref layout: substrate tie of the start-up kick device
==========================================================

The kit's latch-up rule LU.b asks that every part of N+Activ outside NWell
lie within 20 um of a substrate tie.

Failure
-------

A reading of LU.b on every part of N+Activ found one part of the bias
reference out of reach: the left source or drain end of the start-up kick
device M11, reported at (22.99, 23.23). ``signoff run
signoff/bias_ref.toml`` did not flag it.

Cause
-----

The substrate ties ran only along the ground rail and up both sides of the
NMOS rows, 0.68 um and 43.32 um from the left edge. M11 sits in the middle of
the cascode row, 22.8 um above the rail's tie, and its left end at x = 22.66
um was up to 20.7 um from the nearest tie. The kit's KLayout deck writes LU.b
as N+Activ that does not touch the ties grown by 20 um, so a shape with any
part in reach passes there, and M11's right end was in reach.

Fix
---

A substrate tie column at x = 26.6 um, from 22.8 um to 30.8 um beside M11,
strapped on metal1 to the vss track of channel B (which now runs to it).
The block keeps its outline of 44.0 um by 45.3 um.

Verification
------------

On the GDS of ``make layout``, every part of N+Activ outside NWell was
measured against the substrate ties grown by 20 um (a KLayout script run
outside the project, with a 256-sided circle): none of the bias reference,
the VCO pair or the front end is out of reach. ``signoff run
signoff/bias_ref.toml`` in the CI run of 50e16a4 ended in SIGNOFF PASS, with
no DRC violation, 12 devices and 3 ports matching and the start-up row at
1.614, 1.387 and 1.195 us (1.618, 1.385 and 1.195 us without the column).
