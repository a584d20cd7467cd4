* Unary resistor DAC

* Each element is its own instance so that mismatch draws apart
.subckt dac vref vss sel_p14 sel_p13 sel_p12 sel_p11 sel_p10 sel_p9 sel_p8 sel_p7 sel_p6 sel_p5 sel_p4 sel_p3 sel_p2 sel_p1 sel_p0 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 ctrl_p ctrl_n

* P side elements
xep0 vref vss sel_p0 ctrl_p dac_cell
xep1 vref vss sel_p1 ctrl_p dac_cell
xep2 vref vss sel_p2 ctrl_p dac_cell
xep3 vref vss sel_p3 ctrl_p dac_cell
xep4 vref vss sel_p4 ctrl_p dac_cell
xep5 vref vss sel_p5 ctrl_p dac_cell
xep6 vref vss sel_p6 ctrl_p dac_cell
xep7 vref vss sel_p7 ctrl_p dac_cell
xep8 vref vss sel_p8 ctrl_p dac_cell
xep9 vref vss sel_p9 ctrl_p dac_cell
xep10 vref vss sel_p10 ctrl_p dac_cell
xep11 vref vss sel_p11 ctrl_p dac_cell
xep12 vref vss sel_p12 ctrl_p dac_cell
xep13 vref vss sel_p13 ctrl_p dac_cell
xep14 vref vss sel_p14 ctrl_p dac_cell

* N side elements
xen0 vref vss sel_n0 ctrl_n dac_cell
xen1 vref vss sel_n1 ctrl_n dac_cell
xen2 vref vss sel_n2 ctrl_n dac_cell
xen3 vref vss sel_n3 ctrl_n dac_cell
xen4 vref vss sel_n4 ctrl_n dac_cell
xen5 vref vss sel_n5 ctrl_n dac_cell
xen6 vref vss sel_n6 ctrl_n dac_cell
xen7 vref vss sel_n7 ctrl_n dac_cell
xen8 vref vss sel_n8 ctrl_n dac_cell
xen9 vref vss sel_n9 ctrl_n dac_cell
xen10 vref vss sel_n10 ctrl_n dac_cell
xen11 vref vss sel_n11 ctrl_n dac_cell
xen12 vref vss sel_n12 ctrl_n dac_cell
xen13 vref vss sel_n13 ctrl_n dac_cell
xen14 vref vss sel_n14 ctrl_n dac_cell
.ends dac
