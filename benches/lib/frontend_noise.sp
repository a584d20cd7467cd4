* Front end at its noise operating point
.include spice/dac.spice
.options klu=0

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

* bias reference, its current read through a 0 V source
xbias vdd 0 ibias_source bias_ref
vbias ibias_source ibias 0

* differential input around vcm, through 100 Ohm per side
vdiff difference 0 dc 0 ac 1
vcommon common 0 {vcm}
eplus source_p common difference 0 0.5
eminus source_n common difference 0 -0.5
xsource_p source_p inp 0 rppd w=2u l=0.77u
xsource_n source_n inn 0 rppd w=2u l=0.77u

xrin inp inn ctrl_p ctrl_n 0 rin_pair

* DAC at c = 0: 7 elements high on the P side, 8 on the N side
vsel_high sel_high 0 {vdd}
vsel_low sel_low 0 0
xdac vref 0
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low
+ sel_high sel_high sel_high sel_high sel_high sel_high sel_high
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_low
+ sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_high
+ ctrl_p ctrl_n dac

xvco vdd 0 ibias ctrl_p ctrl_n
+ np10 np9 np8 np7 np6 np5 np4 np3 np2 np1 np0
+ nn10 nn9 nn8 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0
+ tap_p tap_n vco_pair

* Hold every ring node at mid-supply, so that the operating point never rests
* on the rings' metastable solution. The starving gates draw no DC current and
* return nothing to the lines below 10 kHz, so the line voltages and their
* noise do not depend on the ring state.
vhold_p0 np0 0 {vdd/2}
vhold_p1 np1 0 {vdd/2}
vhold_p2 np2 0 {vdd/2}
vhold_p3 np3 0 {vdd/2}
vhold_p4 np4 0 {vdd/2}
vhold_p5 np5 0 {vdd/2}
vhold_p6 np6 0 {vdd/2}
vhold_p7 np7 0 {vdd/2}
vhold_p8 np8 0 {vdd/2}
vhold_p9 np9 0 {vdd/2}
vhold_p10 np10 0 {vdd/2}
vhold_n0 nn0 0 {vdd/2}
vhold_n1 nn1 0 {vdd/2}
vhold_n2 nn2 0 {vdd/2}
vhold_n3 nn3 0 {vdd/2}
vhold_n4 nn4 0 {vdd/2}
vhold_n5 nn5 0 {vdd/2}
vhold_n6 nn6 0 {vdd/2}
vhold_n7 nn7 0 {vdd/2}
vhold_n8 nn8 0 {vdd/2}
vhold_n9 nn9 0 {vdd/2}
vhold_n10 nn10 0 {vdd/2}

* Every ring stage is a pair of degenerated starving units whose gates sit on
* vbp and vbn, so the two lines of a ring carry all noise from the input, the
* two transconductor pairs, the tails, the feed diodes, the vbn sources and
* diodes, including the drain noise of the line diodes that copy into the
* starving units. The units' own noise is ring jitter and stays out. Both units
* drop about the same voltage across their rppd, so a line volt moves either
* by about the same fraction of its current, and the output sums the two lines
* of a ring with equal weight. The figure is referred to the input by the gain
* of this same output, so the weights only set how the two lines add.
bline_p line_p 0 v = v(xvco.vbn_p) - v(xvco.vbp_p)
bline_n line_n 0 v = v(xvco.vbn_n) - v(xvco.vbp_n)

