frontend layout: procedures named after Magic commands
======================================================

Failure
-------

After the strip placement of the front end was moved into a procedure
named ``units``, the script ran to the end, wrote ``frontend.gds`` and
``make`` reported no error. LVS found no device in the layout (0 rppd,
0 sg13_lv_nmos and 0 sg13_lv_pmos against the schematic's counts). The
Magic log held 219 lines of ``wrong # args: should be "units name row first
count length"``, one for each device, and 240 lines of ``Couldn't find
label`` from the terminal look-ups of the switches.

Cause
-----

``units`` is a Magic command, and the kit's device generators call it. The
script's procedure replaced it, so every ``magic::gencell`` call failed.
Magic reports such an error and goes on, so the script was not stopped and
the GDS held the wiring without the devices. ``element`` is a Magic command
as well.

Fix
---

The procedures are named ``place_strips`` and ``draw_element``. Before you
name a procedure in a layout script, check that Magic has no command of that
name (``info commands`` in Magic's Tcl shell). Note that ``wire`` and
``snap`` of the shared shapes file also replace Magic commands of the same
names, with no effect seen in the layouts drawn so far.
