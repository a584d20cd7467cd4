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

* The front end and the VCO pair are simulated from their extracted
* layouts, whose devices carry no schematic names, so the contributors are
* listed by benches/noise_contributors.sp on the schematic (make
* noise-contributors).
rusage all
.endc

.end
