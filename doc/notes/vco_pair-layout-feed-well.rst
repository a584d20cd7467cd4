vco_pair layout: well notch under the wider feeds
=================================================

Failure
-------

After the feeds MFp and MFn were redrawn as six fingers of 2.625u/0.5u, the
first ``signoff run signoff/vco_pair.toml`` reported one DRC error,
``NW.b`` (NWell space or notch of the same net below 0.62 um), at
(124.83, 32.54). LVS matched and the planted fault was caught.

Cause
-----

The feeds are centred on the same row line as before (34.1 um), so the
wider fingers reach further down. The kit's PMOS cell brings its own well,
which now ends below the edge of the well rectangle that the script draws
along the mirror row (32.6 um). The two wells left a step narrower than
0.62 um between them.

Fix
---

The well rectangle of the mirror row starts at 32.3 um, below the wells of
the feeds, and reaches 132.0 um to cover MFn at its new place. DRC shows
zero errors.

Runs
----

``make layout`` and ``signoff run signoff/vco_pair.toml``.
