vco_pair layout: first DRC and LVS runs
=======================================

These slips were found by ``signoff run signoff/vco_pair.toml --only drc,lvs``
on the first versions of the layout script, and on a small trial cell drawn
before it to learn which dummies LVS drops. Each is fixed in the script.

======================================= ============================================ =====================================================
Failure                                 Cause                                        Fix
======================================= ============================================ =====================================================
NW.e, well tie too close to the well    tie strips ran to 0.12 um of the well edge   strips end 0.32 um inside the well
edge (48)
M1.b beside the 0.13 um tap buffer      a centred 0.2 um strap on a 0.3 um device    straps leave the contact 50 nm off centre, away
devices (8)                             is 0.17 um from its gate contact             from the gate
M1.c1 at the end of a tie strip         no metal1 endcap beyond the last contact     every tie strip paints metal1 0.06 um past its ends
M1.b between a dummy's columns and its  a 0.26 um strap laid along the gate bar      dummy columns rise straight into the gate bar
gate bar                                reached below it
M2.b in channel U                       a metal3 riser's pad and a strap's pad on    transconductor row moved 1 um so the risers clear
                                        neighbouring tracks 0.2 um apart             the mirror columns, tracks at a 0.7 um pitch
LVS, 22 capacitor bottom plates open    the metal5 plates had no path to ground      two via stacks per plate onto the ground rail
LVS, source_gate split                  channel T and channel U were not joined      metal3 riser from channel T to channel U
LVS, a tail finger counted as a device  a dummy finger inside a multi-finger cell    dummies are separate cells with the gate on ground,
                                        shares the ibias gate bar, so it is not      which signoff drops as shorted
                                        shorted
LVS, diode sources shorted              the two strips of the turned RD cell were    strips are sorted by height before they are wired
                                        taken in label order, not by position
======================================= ============================================ =====================================================

The kit's generator also offers a folded rppd (``snake 1``). It drew 0.25 um
wide poly that failed Rppd.a and extracted as four wrong resistors, so every
rppd is drawn straight.
