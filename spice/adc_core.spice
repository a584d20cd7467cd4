* Converter core

.subckt adc_core vdd vss vref inp inn clk_in sel_p14 sel_p13 sel_p12 sel_p11 sel_p10 sel_p9 sel_p8 sel_p7 sel_p6 sel_p5 sel_p4 sel_p3 sel_p2 sel_p1 sel_p0 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 ph_q_p10 ph_q_p9 ph_q_p8 ph_q_p7 ph_q_p6 ph_q_p5 ph_q_p4 ph_q_p3 ph_q_p2 ph_q_p1 ph_q_p0 ph_q_n10 ph_q_n9 ph_q_n8 ph_q_n7 ph_q_n6 ph_q_n5 ph_q_n4 ph_q_n3 ph_q_n2 ph_q_n1 ph_q_n0 tap_p tap_n clk

* Input resistors and feedback DAC
xrin inp inn ctrl_p ctrl_n vss rin_pair
xdac vref vss sel_p14 sel_p13 sel_p12 sel_p11 sel_p10 sel_p9 sel_p8 sel_p7 sel_p6 sel_p5 sel_p4 sel_p3 sel_p2 sel_p1 sel_p0 sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 ctrl_p ctrl_n dac

* Bias and ring oscillators
xbias vdd vss ibias bias_ref
xvco vdd vss ibias ctrl_p ctrl_n ph_p10 ph_p9 ph_p8 ph_p7 ph_p6 ph_p5 ph_p4 ph_p3 ph_p2 ph_p1 ph_p0 ph_n10 ph_n9 ph_n8 ph_n7 ph_n6 ph_n5 ph_n4 ph_n3 ph_n2 ph_n1 ph_n0 tap_p tap_n vco_pair

* Clock
xclk vdd vss clk_in clk clk_buf

* Phase samplers, node k against node k+1
xsp0 vdd vss clk ph_p0 ph_p1 ph_q_p0 sampler
xsp1 vdd vss clk ph_p1 ph_p2 ph_q_p1 sampler
xsp2 vdd vss clk ph_p2 ph_p3 ph_q_p2 sampler
xsp3 vdd vss clk ph_p3 ph_p4 ph_q_p3 sampler
xsp4 vdd vss clk ph_p4 ph_p5 ph_q_p4 sampler
xsp5 vdd vss clk ph_p5 ph_p6 ph_q_p5 sampler
xsp6 vdd vss clk ph_p6 ph_p7 ph_q_p6 sampler
xsp7 vdd vss clk ph_p7 ph_p8 ph_q_p7 sampler
xsp8 vdd vss clk ph_p8 ph_p9 ph_q_p8 sampler
xsp9 vdd vss clk ph_p9 ph_p10 ph_q_p9 sampler
xsp10 vdd vss clk ph_p10 ph_p0 ph_q_p10 sampler
xsn0 vdd vss clk ph_n0 ph_n1 ph_q_n0 sampler
xsn1 vdd vss clk ph_n1 ph_n2 ph_q_n1 sampler
xsn2 vdd vss clk ph_n2 ph_n3 ph_q_n2 sampler
xsn3 vdd vss clk ph_n3 ph_n4 ph_q_n3 sampler
xsn4 vdd vss clk ph_n4 ph_n5 ph_q_n4 sampler
xsn5 vdd vss clk ph_n5 ph_n6 ph_q_n5 sampler
xsn6 vdd vss clk ph_n6 ph_n7 ph_q_n6 sampler
xsn7 vdd vss clk ph_n7 ph_n8 ph_q_n7 sampler
xsn8 vdd vss clk ph_n8 ph_n9 ph_q_n8 sampler
xsn9 vdd vss clk ph_n9 ph_n10 ph_q_n9 sampler
xsn10 vdd vss clk ph_n10 ph_n0 ph_q_n10 sampler

* Estimated wire loads
* These are estimates for the schematic only, to be replaced by extraction.
cw_ctrl_p ctrl_p vss 20f
cw_ctrl_n ctrl_n vss 20f
cw_clk clk vss 100f
cw_tap_p tap_p vss 10f
cw_tap_n tap_n vss 10f
cw_q_p0 ph_q_p0 vss 5f
cw_q_p1 ph_q_p1 vss 5f
cw_q_p2 ph_q_p2 vss 5f
cw_q_p3 ph_q_p3 vss 5f
cw_q_p4 ph_q_p4 vss 5f
cw_q_p5 ph_q_p5 vss 5f
cw_q_p6 ph_q_p6 vss 5f
cw_q_p7 ph_q_p7 vss 5f
cw_q_p8 ph_q_p8 vss 5f
cw_q_p9 ph_q_p9 vss 5f
cw_q_p10 ph_q_p10 vss 5f
cw_q_n0 ph_q_n0 vss 5f
cw_q_n1 ph_q_n1 vss 5f
cw_q_n2 ph_q_n2 vss 5f
cw_q_n3 ph_q_n3 vss 5f
cw_q_n4 ph_q_n4 vss 5f
cw_q_n5 ph_q_n5 vss 5f
cw_q_n6 ph_q_n6 vss 5f
cw_q_n7 ph_q_n7 vss 5f
cw_q_n8 ph_q_n8 vss 5f
cw_q_n9 ph_q_n9 vss 5f
cw_q_n10 ph_q_n10 vss 5f
cw_sel_p0 sel_p0 vss 5f
cw_sel_p1 sel_p1 vss 5f
cw_sel_p2 sel_p2 vss 5f
cw_sel_p3 sel_p3 vss 5f
cw_sel_p4 sel_p4 vss 5f
cw_sel_p5 sel_p5 vss 5f
cw_sel_p6 sel_p6 vss 5f
cw_sel_p7 sel_p7 vss 5f
cw_sel_p8 sel_p8 vss 5f
cw_sel_p9 sel_p9 vss 5f
cw_sel_p10 sel_p10 vss 5f
cw_sel_p11 sel_p11 vss 5f
cw_sel_p12 sel_p12 vss 5f
cw_sel_p13 sel_p13 vss 5f
cw_sel_p14 sel_p14 vss 5f
cw_sel_n0 sel_n0 vss 5f
cw_sel_n1 sel_n1 vss 5f
cw_sel_n2 sel_n2 vss 5f
cw_sel_n3 sel_n3 vss 5f
cw_sel_n4 sel_n4 vss 5f
cw_sel_n5 sel_n5 vss 5f
cw_sel_n6 sel_n6 vss 5f
cw_sel_n7 sel_n7 vss 5f
cw_sel_n8 sel_n8 vss 5f
cw_sel_n9 sel_n9 vss 5f
cw_sel_n10 sel_n10 vss 5f
cw_sel_n11 sel_n11 vss 5f
cw_sel_n12 sel_n12 vss 5f
cw_sel_n13 sel_n13 vss 5f
cw_sel_n14 sel_n14 vss 5f
.ends adc_core
