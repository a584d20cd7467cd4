bias_ref layout: gate contact of the long pull-up
=================================================

The start-up pull-up of the bias reference is two PMOS of 0.15u/30u in
series (M8 and M9). They are placed with the kit's Magic generator as single
fingers lying along x, one above the other, between the two supply rails of
the well.

Failure
-------

The first ``signoff run signoff/bias_ref.toml --only drc,lvs`` matched LVS
and reported six ``M1.b`` errors (Metal1 space below 0.18 um), all at the two
ends of M8 and M9, for example at (5.965, 41.505) and (36, 41.412).

Cause
-----

For a 30 um gate the generator draws the gate contact as one Metal1 bar along
the whole poly length, 0.145 um above the Metal1 of the source and drain
contacts. That metal is only as tall as the contact (0.16 um). The straps of
the script were 0.26 um wide and ran straight up from the terminals, and the
via pad under the metal3 drop of the start-up node was 0.4 um square, so
each reached past the end of the gate bar at less than 0.18 um.

Fix
---

Every strap leaves a pull-up terminal sideways on a 0.16 um wire at the
contact's own height, and turns up or down about 0.8 um or more beyond the
terminal. The via of the metal3 drop sits at the end of such a
wire, not on the terminal.

Verification
------------

``signoff run signoff/bias_ref.toml --only drc,lvs`` reports no DRC
violation and ``12 devices and 3 ports match``.
