front-end noise from the input to the starving lines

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
* input-referred density for the datasheet
setplot noise1
wrdata noise_density.txt inoise_spectrum

setplot noise2
let vn = inoise_total / 1u
let gain = onoise_total / inoise_total
echo "vn_uvrms = $&vn"
echo "line_gain_v_per_v = $&gain"

* contributors outside the VCO pair, referred to the input
* The VCO pair is simulated from its extracted layout, whose devices carry
* no schematic names, so its own contributors are listed by
* benches/noise_contributors.sp on the schematic (make noise-contributors).
* A blank inside the quotes keeps ngspice from reading a dotted device name
* as plot.vector.
let rin_p = "onoise_total_n.xrin.xr1.nr1 "
let rin_p = rin_p / gain / 1u
let rin_n = "onoise_total_n.xrin.xr2.nr1 "
let rin_n = rin_n / gain / 1u
let element_p0 = "onoise_total_n.xdac.xep0.xr1.nr1 "
let element_p0 = element_p0 / gain / 1u
echo "noise_rin_p_uvrms = $&rin_p"
echo "noise_rin_n_uvrms = $&rin_n"
echo "noise_dac_element_p0_uvrms = $&element_p0"
rusage all
.endc

.end
