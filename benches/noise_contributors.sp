front-end noise contributors on the schematic

.include benches/lib/frontend_noise.sp

.control
set num_threads=1
op
let ibias_ua = i(vbias) / 1u
echo "ibias_ua = $&ibias_ua"

* Stop on the reference's zero-current solution, which would hide the
* noise of every branch it sets.
if ibias_ua lt 1
  echo "noise: bias_ref rests at zero current"
  quit 1
end
print v(ctrl_p) v(ctrl_n) v(xvco.vbp_p) v(xvco.vbn_p) v(xvco.vbp_n) v(xvco.vbn_n)
* pair and tail headroom
print v(xvco.src_p) v(xvco.tail) v(xvco.cross_src_p) v(xvco.cross_tail)

noise v(line_p, line_n) vdiff dec 20 1 10k 1
setplot noise2
let vn = inoise_total / 1u
let gain = onoise_total / inoise_total
echo "vn_uvrms = $&vn"
echo "line_gain_v_per_v = $&gain"

* contributors, referred to the input
* A blank inside the quotes keeps ngspice from reading a dotted device name
* as plot.vector.
let pair_p = "onoise_total_n.xvco.xmgp.nsg13_lv_nmos "
let pair_p = pair_p / gain / 1u
let pair_n = "onoise_total_n.xvco.xmgn.nsg13_lv_nmos "
let pair_n = pair_n / gain / 1u
let cross_p = "onoise_total_n.xvco.xmgxp.nsg13_lv_nmos "
let cross_p = cross_p / gain / 1u
let cross_n = "onoise_total_n.xvco.xmgxn.nsg13_lv_nmos "
let cross_n = cross_n / gain / 1u
let degeneration_p = "onoise_total_n.xvco.xrgp.nr1 "
let degeneration_p = degeneration_p / gain / 1u
let degeneration_n = "onoise_total_n.xvco.xrgn.nr1 "
let degeneration_n = degeneration_n / gain / 1u
let cross_degeneration_p = "onoise_total_n.xvco.xrgxp.nr1 "
let cross_degeneration_p = cross_degeneration_p / gain / 1u
let cross_degeneration_n = "onoise_total_n.xvco.xrgxn.nr1 "
let cross_degeneration_n = cross_degeneration_n / gain / 1u
let tail = "onoise_total_n.xvco.xmt.nsg13_lv_nmos "
let tail = tail / gain / 1u
let cross_tail = "onoise_total_n.xvco.xmtx.nsg13_lv_nmos "
let cross_tail = cross_tail / gain / 1u
let feed_p = "onoise_total_n.xvco.xmfp.nsg13_lv_pmos "
let feed_p = feed_p / gain / 1u
let feed_n = "onoise_total_n.xvco.xmfn.nsg13_lv_pmos "
let feed_n = feed_n / gain / 1u
let source_p = "onoise_total_n.xvco.xmip.nsg13_lv_pmos "
let source_p = source_p / gain / 1u
let source_n = "onoise_total_n.xvco.xmin.nsg13_lv_pmos "
let source_n = source_n / gain / 1u
let diode_p = "onoise_total_n.xvco.xmdp.nsg13_lv_nmos "
let diode_p = diode_p / gain / 1u
let diode_n = "onoise_total_n.xvco.xmdn.nsg13_lv_nmos "
let diode_n = diode_n / gain / 1u
let feed_res_p = "onoise_total_n.xvco.xrfp.nr1 "
let feed_res_p = feed_res_p / gain / 1u
let feed_res_n = "onoise_total_n.xvco.xrfn.nr1 "
let feed_res_n = feed_res_n / gain / 1u
let source_res_p = "onoise_total_n.xvco.xrip.nr1 "
let source_res_p = source_res_p / gain / 1u
let source_res_n = "onoise_total_n.xvco.xrin.nr1 "
let source_res_n = source_res_n / gain / 1u
let diode_res_p = "onoise_total_n.xvco.xrdp.nr1 "
let diode_res_p = diode_res_p / gain / 1u
let diode_res_n = "onoise_total_n.xvco.xrdn.nr1 "
let diode_res_n = diode_res_n / gain / 1u
let source_bias = "onoise_total_n.xvco.xmbd.nsg13_lv_pmos "
let source_bias = source_bias / gain / 1u
let rin_p = "onoise_total_n.xrin.xr1.nr1 "
let rin_p = rin_p / gain / 1u
let rin_n = "onoise_total_n.xrin.xr2.nr1 "
let rin_n = rin_n / gain / 1u
let rin_p_flicker = "onoise_total_n.xrin.xr1.nr1_body 1/f noise"
let rin_p_flicker = rin_p_flicker / gain / 1u
let rin_p_thermal = "onoise_total_n.xrin.xr1.nr1_body thermal noise"
let rin_p_thermal = rin_p_thermal / gain / 1u
let element_p0 = "onoise_total_n.xdac.xep0.xr1.nr1 "
let element_p0 = element_p0 / gain / 1u

* groups of the noise budget
let transconductor = sqrt(pair_p^2 + pair_n^2 + cross_p^2 + cross_n^2 + degeneration_p^2 + degeneration_n^2
+ + cross_degeneration_p^2 + cross_degeneration_n^2 + tail^2 + cross_tail^2)
let mirrors = sqrt(feed_p^2 + feed_n^2 + source_p^2 + source_n^2 + diode_p^2 + diode_n^2
+ + feed_res_p^2 + feed_res_n^2 + source_res_p^2 + source_res_n^2 + diode_res_p^2 + diode_res_n^2 + source_bias^2)
let rest = sqrt(vn^2 - transconductor^2 - mirrors^2)

echo "noise_feed_p_uvrms = $&feed_p"
echo "noise_feed_n_uvrms = $&feed_n"
echo "noise_diode_p_uvrms = $&diode_p"
echo "noise_diode_n_uvrms = $&diode_n"
echo "noise_source_p_uvrms = $&source_p"
echo "noise_source_n_uvrms = $&source_n"
echo "noise_source_bias_uvrms = $&source_bias"
echo "noise_pair_p_uvrms = $&pair_p"
echo "noise_pair_n_uvrms = $&pair_n"
echo "noise_cross_p_uvrms = $&cross_p"
echo "noise_cross_n_uvrms = $&cross_n"
echo "noise_tail_uvrms = $&tail"
echo "noise_cross_tail_uvrms = $&cross_tail"
echo "noise_degeneration_p_uvrms = $&degeneration_p"
echo "noise_cross_degeneration_p_uvrms = $&cross_degeneration_p"
echo "noise_feed_res_p_uvrms = $&feed_res_p"
echo "noise_source_res_p_uvrms = $&source_res_p"
echo "noise_diode_res_p_uvrms = $&diode_res_p"
echo "noise_rin_p_uvrms = $&rin_p"
echo "noise_rin_n_uvrms = $&rin_n"
echo "noise_rin_p_flicker_uvrms = $&rin_p_flicker"
echo "noise_rin_p_thermal_uvrms = $&rin_p_thermal"
echo "noise_dac_element_p0_uvrms = $&element_p0"
echo "noise_transconductor_uvrms = $&transconductor"
echo "noise_mirrors_uvrms = $&mirrors"
echo "noise_rest_uvrms = $&rest"
rusage all
.endc

.end
