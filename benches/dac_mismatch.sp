* DAC element mismatch at the control-node rest point

* select level, reference and input common mode
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcommon common 0 {vcm}

* input resistors, both inputs at the common mode
xrin common common ctrl_p ctrl_n 0 rin_pair

* The 30 elements of the dac level, each with a 0 V source on its output so
* that its own current can be read while all of them load the control nodes.
xep0 vref 0 sel_p0 out_p0 dac_cell
vep0 out_p0 ctrl_p 0
xep1 vref 0 sel_p1 out_p1 dac_cell
vep1 out_p1 ctrl_p 0
xep2 vref 0 sel_p2 out_p2 dac_cell
vep2 out_p2 ctrl_p 0
xep3 vref 0 sel_p3 out_p3 dac_cell
vep3 out_p3 ctrl_p 0
xep4 vref 0 sel_p4 out_p4 dac_cell
vep4 out_p4 ctrl_p 0
xep5 vref 0 sel_p5 out_p5 dac_cell
vep5 out_p5 ctrl_p 0
xep6 vref 0 sel_p6 out_p6 dac_cell
vep6 out_p6 ctrl_p 0
xep7 vref 0 sel_p7 out_p7 dac_cell
vep7 out_p7 ctrl_p 0
xep8 vref 0 sel_p8 out_p8 dac_cell
vep8 out_p8 ctrl_p 0
xep9 vref 0 sel_p9 out_p9 dac_cell
vep9 out_p9 ctrl_p 0
xep10 vref 0 sel_p10 out_p10 dac_cell
vep10 out_p10 ctrl_p 0
xep11 vref 0 sel_p11 out_p11 dac_cell
vep11 out_p11 ctrl_p 0
xep12 vref 0 sel_p12 out_p12 dac_cell
vep12 out_p12 ctrl_p 0
xep13 vref 0 sel_p13 out_p13 dac_cell
vep13 out_p13 ctrl_p 0
xep14 vref 0 sel_p14 out_p14 dac_cell
vep14 out_p14 ctrl_p 0
xen0 vref 0 sel_n0 out_n0 dac_cell
ven0 out_n0 ctrl_n 0
xen1 vref 0 sel_n1 out_n1 dac_cell
ven1 out_n1 ctrl_n 0
xen2 vref 0 sel_n2 out_n2 dac_cell
ven2 out_n2 ctrl_n 0
xen3 vref 0 sel_n3 out_n3 dac_cell
ven3 out_n3 ctrl_n 0
xen4 vref 0 sel_n4 out_n4 dac_cell
ven4 out_n4 ctrl_n 0
xen5 vref 0 sel_n5 out_n5 dac_cell
ven5 out_n5 ctrl_n 0
xen6 vref 0 sel_n6 out_n6 dac_cell
ven6 out_n6 ctrl_n 0
xen7 vref 0 sel_n7 out_n7 dac_cell
ven7 out_n7 ctrl_n 0
xen8 vref 0 sel_n8 out_n8 dac_cell
ven8 out_n8 ctrl_n 0
xen9 vref 0 sel_n9 out_n9 dac_cell
ven9 out_n9 ctrl_n 0
xen10 vref 0 sel_n10 out_n10 dac_cell
ven10 out_n10 ctrl_n 0
xen11 vref 0 sel_n11 out_n11 dac_cell
ven11 out_n11 ctrl_n 0
xen12 vref 0 sel_n12 out_n12 dac_cell
ven12 out_n12 ctrl_n 0
xen13 vref 0 sel_n13 out_n13 dac_cell
ven13 out_n13 ctrl_n 0
xen14 vref 0 sel_n14 out_n14 dac_cell
ven14 out_n14 ctrl_n 0

* Rotation r sets elements r to r+6 (mod 15) high on the P side and r to r+7 on
* the N side, the pattern of coarse code 0 moved round, so every element is seen
* in both states with the control node at its rest point. Rotation 0 is the
* converter's own pattern at c = 0.
vrotation rotation 0 0
bsel_p0 sel_p0 0 v = {vdd} * ((v(rotation) > -6.5 && v(rotation) < 0.5) || v(rotation) > 8.5 ? 1 : 0)
bsel_p1 sel_p1 0 v = {vdd} * ((v(rotation) > -5.5 && v(rotation) < 1.5) || v(rotation) > 9.5 ? 1 : 0)
bsel_p2 sel_p2 0 v = {vdd} * ((v(rotation) > -4.5 && v(rotation) < 2.5) || v(rotation) > 10.5 ? 1 : 0)
bsel_p3 sel_p3 0 v = {vdd} * ((v(rotation) > -3.5 && v(rotation) < 3.5) || v(rotation) > 11.5 ? 1 : 0)
bsel_p4 sel_p4 0 v = {vdd} * ((v(rotation) > -2.5 && v(rotation) < 4.5) || v(rotation) > 12.5 ? 1 : 0)
bsel_p5 sel_p5 0 v = {vdd} * ((v(rotation) > -1.5 && v(rotation) < 5.5) || v(rotation) > 13.5 ? 1 : 0)
bsel_p6 sel_p6 0 v = {vdd} * ((v(rotation) > -0.5 && v(rotation) < 6.5) || v(rotation) > 14.5 ? 1 : 0)
bsel_p7 sel_p7 0 v = {vdd} * ((v(rotation) > 0.5 && v(rotation) < 7.5) || v(rotation) > 15.5 ? 1 : 0)
bsel_p8 sel_p8 0 v = {vdd} * ((v(rotation) > 1.5 && v(rotation) < 8.5) || v(rotation) > 16.5 ? 1 : 0)
bsel_p9 sel_p9 0 v = {vdd} * ((v(rotation) > 2.5 && v(rotation) < 9.5) || v(rotation) > 17.5 ? 1 : 0)
bsel_p10 sel_p10 0 v = {vdd} * ((v(rotation) > 3.5 && v(rotation) < 10.5) || v(rotation) > 18.5 ? 1 : 0)
bsel_p11 sel_p11 0 v = {vdd} * ((v(rotation) > 4.5 && v(rotation) < 11.5) || v(rotation) > 19.5 ? 1 : 0)
bsel_p12 sel_p12 0 v = {vdd} * ((v(rotation) > 5.5 && v(rotation) < 12.5) || v(rotation) > 20.5 ? 1 : 0)
bsel_p13 sel_p13 0 v = {vdd} * ((v(rotation) > 6.5 && v(rotation) < 13.5) || v(rotation) > 21.5 ? 1 : 0)
bsel_p14 sel_p14 0 v = {vdd} * ((v(rotation) > 7.5 && v(rotation) < 14.5) || v(rotation) > 22.5 ? 1 : 0)
bsel_n0 sel_n0 0 v = {vdd} * ((v(rotation) > -7.5 && v(rotation) < 0.5) || v(rotation) > 7.5 ? 1 : 0)
bsel_n1 sel_n1 0 v = {vdd} * ((v(rotation) > -6.5 && v(rotation) < 1.5) || v(rotation) > 8.5 ? 1 : 0)
bsel_n2 sel_n2 0 v = {vdd} * ((v(rotation) > -5.5 && v(rotation) < 2.5) || v(rotation) > 9.5 ? 1 : 0)
bsel_n3 sel_n3 0 v = {vdd} * ((v(rotation) > -4.5 && v(rotation) < 3.5) || v(rotation) > 10.5 ? 1 : 0)
bsel_n4 sel_n4 0 v = {vdd} * ((v(rotation) > -3.5 && v(rotation) < 4.5) || v(rotation) > 11.5 ? 1 : 0)
bsel_n5 sel_n5 0 v = {vdd} * ((v(rotation) > -2.5 && v(rotation) < 5.5) || v(rotation) > 12.5 ? 1 : 0)
bsel_n6 sel_n6 0 v = {vdd} * ((v(rotation) > -1.5 && v(rotation) < 6.5) || v(rotation) > 13.5 ? 1 : 0)
bsel_n7 sel_n7 0 v = {vdd} * ((v(rotation) > -0.5 && v(rotation) < 7.5) || v(rotation) > 14.5 ? 1 : 0)
bsel_n8 sel_n8 0 v = {vdd} * ((v(rotation) > 0.5 && v(rotation) < 8.5) || v(rotation) > 15.5 ? 1 : 0)
bsel_n9 sel_n9 0 v = {vdd} * ((v(rotation) > 1.5 && v(rotation) < 9.5) || v(rotation) > 16.5 ? 1 : 0)
bsel_n10 sel_n10 0 v = {vdd} * ((v(rotation) > 2.5 && v(rotation) < 10.5) || v(rotation) > 17.5 ? 1 : 0)
bsel_n11 sel_n11 0 v = {vdd} * ((v(rotation) > 3.5 && v(rotation) < 11.5) || v(rotation) > 18.5 ? 1 : 0)
bsel_n12 sel_n12 0 v = {vdd} * ((v(rotation) > 4.5 && v(rotation) < 12.5) || v(rotation) > 19.5 ? 1 : 0)
bsel_n13 sel_n13 0 v = {vdd} * ((v(rotation) > 5.5 && v(rotation) < 13.5) || v(rotation) > 20.5 ? 1 : 0)
bsel_n14 sel_n14 0 v = {vdd} * ((v(rotation) > 6.5 && v(rotation) < 14.5) || v(rotation) > 21.5 ? 1 : 0)

.control
set num_threads=1

* save the control nodes, selects, element currents and switch outputs
save v(vref) v(vdd) v(rotation) v(ctrl_p) v(ctrl_n)
foreach side p n
  let k = 0
  while k < 15
    save v(sel_{$side}$&k) i(ve{$side}$&k) v(xe{$side}{$&k}.drive)
    let k = k + 1
  end
end

* step through the 15 rotations
dc vrotation 0 14 1

let vref_level = v(vref)[0]
let half_sel = v(vdd)[0] / 2
let rotations = length(v(rotation))
let g_high = vector(30) * 0
let g_low = vector(30) * 0
let weight = vector(30) * 0
let switch_high = vector(30) * 0
let switch_low = vector(30) * 0

* average each element's conductance over the rotations of each state
let index = 0
foreach side p n
  let vc = v(ctrl_{$side})
  let vc_rest = mean(vc)
  let k = 0
  while k < 15
    let current = i(ve{$side}$&k)
    let drive = v(xe{$side}{$&k}.drive)
    let high = v(sel_{$side}$&k) gt half_sel
    let low = 1 - high
    let count_high = mean(high) * rotations
    let count_low = mean(low) * rotations
    let g_high[index] = mean(high * current / (vref_level - vc)) * rotations / count_high
    let g_low[index] = mean(low * (-current) / vc) * rotations / count_low
    let weight[index] = g_high[index] * (vref_level - vc_rest) + g_low[index] * vc_rest

    * compare the switch drop with the element drop in each state
    let switch_high[index] = vecmax(high * (vref_level - drive) / (drive - vc))
    let switch_low[index] = vecmax(low * drive / (vc - drive))
    let index = index + 1
    let k = k + 1
  end
end

* print each element's error against the mean of its side
let error_pct = vector(30) * 0
let error_high_pct = vector(30) * 0
let error_low_pct = vector(30) * 0
let index = 0
foreach side p n
  let first = index
  let last = index + 14
  let weight_mean = mean(weight[first,last])
  let g_high_mean = mean(g_high[first,last])
  let g_low_mean = mean(g_low[first,last])
  let r_high_kohm = 1e-3 / g_high_mean
  let r_low_kohm = 1e-3 / g_low_mean
  let rest_v = mean(v(ctrl_{$side}))
  echo "ctrl_{$side}_rest_v = $&rest_v"
  echo "dac_r_high_{$side}_kohm = $&r_high_kohm"
  echo "dac_r_low_{$side}_kohm = $&r_low_kohm"
  let k = 0
  while k < 15
    let error_pct[index] = 100 * (weight[index] / weight_mean - 1)
    let error_high_pct[index] = 100 * (g_high[index] / g_high_mean - 1)
    let error_low_pct[index] = 100 * (g_low[index] / g_low_mean - 1)
    let step_error = error_pct[index]
    let high_error = error_high_pct[index]
    let low_error = error_low_pct[index]
    echo "dac_error_{$side}{$&k}_pct = $&step_error"
    echo "dac_error_high_{$side}{$&k}_pct = $&high_error"
    echo "dac_error_low_{$side}{$&k}_pct = $&low_error"
    let index = index + 1
    let k = k + 1
  end
end

* sum up both sides, with 28 degrees of freedom after the two side means
let dac_error_max_pct = vecmax(abs(error_pct))
let dac_error_sigma_pct = sqrt(mean(error_pct * error_pct) * 30 / 28)
let dac_error_state_max_pct = max(vecmax(abs(error_high_pct)), vecmax(abs(error_low_pct)))
let dac_switch_high_max_pct = 100 * vecmax(switch_high)
let dac_switch_low_max_pct = 100 * vecmax(switch_low)
echo "dac_error_max_pct = $&dac_error_max_pct"
echo "dac_error_sigma_pct = $&dac_error_sigma_pct"
echo "dac_error_state_max_pct = $&dac_error_state_max_pct"
echo "dac_switch_high_max_pct = $&dac_switch_high_max_pct"
echo "dac_switch_low_max_pct = $&dac_switch_low_max_pct"
rusage all
.endc

.end
