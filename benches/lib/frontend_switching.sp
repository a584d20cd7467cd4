* Front end with its control nodes held, elements switched one at a time

* supplies and inputs
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
binput_p inp 0 v = {vcm} + (v(step) > 31.5 ? 0.01 : 0)
binput_n inn 0 v = {vcm} + (v(step) > 31.5 ? 0.01 : 0)

* control nodes, moved to their rest point by the control section
vhold_p ctrl_p 0 dc {vcm} ac 1
vhold_n ctrl_n 0 dc {vcm} ac 1 180

xfe vref 0 inp inn ctrl_p ctrl_n
+ sel_p14 sel_p13 sel_p12 sel_p11 sel_p10 sel_p9 sel_p8 sel_p7 sel_p6 sel_p5 sel_p4 sel_p3 sel_p2 sel_p1 sel_p0
+ sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0
+ frontend

* Step 0 is the pattern of c = 0 (p0 to p6 and n0 to n7 high). Step k + 1
* turns element pk over and step k + 17 element nk, step 32 raises both
* inputs by 10 mV. Each element is thus seen in both states with every other
* element and the control node where they were, so its current change alone
* gives its conductance.
vstep step 0 0
bsel_p0 sel_p0 0 v = {vdd} * (abs(v(step) - 1) < 0.5 ? 0 : 1)
bsel_p1 sel_p1 0 v = {vdd} * (abs(v(step) - 2) < 0.5 ? 0 : 1)
bsel_p2 sel_p2 0 v = {vdd} * (abs(v(step) - 3) < 0.5 ? 0 : 1)
bsel_p3 sel_p3 0 v = {vdd} * (abs(v(step) - 4) < 0.5 ? 0 : 1)
bsel_p4 sel_p4 0 v = {vdd} * (abs(v(step) - 5) < 0.5 ? 0 : 1)
bsel_p5 sel_p5 0 v = {vdd} * (abs(v(step) - 6) < 0.5 ? 0 : 1)
bsel_p6 sel_p6 0 v = {vdd} * (abs(v(step) - 7) < 0.5 ? 0 : 1)
bsel_p7 sel_p7 0 v = {vdd} * (abs(v(step) - 8) < 0.5 ? 1 : 0)
bsel_p8 sel_p8 0 v = {vdd} * (abs(v(step) - 9) < 0.5 ? 1 : 0)
bsel_p9 sel_p9 0 v = {vdd} * (abs(v(step) - 10) < 0.5 ? 1 : 0)
bsel_p10 sel_p10 0 v = {vdd} * (abs(v(step) - 11) < 0.5 ? 1 : 0)
bsel_p11 sel_p11 0 v = {vdd} * (abs(v(step) - 12) < 0.5 ? 1 : 0)
bsel_p12 sel_p12 0 v = {vdd} * (abs(v(step) - 13) < 0.5 ? 1 : 0)
bsel_p13 sel_p13 0 v = {vdd} * (abs(v(step) - 14) < 0.5 ? 1 : 0)
bsel_p14 sel_p14 0 v = {vdd} * (abs(v(step) - 15) < 0.5 ? 1 : 0)
bsel_n0 sel_n0 0 v = {vdd} * (abs(v(step) - 17) < 0.5 ? 0 : 1)
bsel_n1 sel_n1 0 v = {vdd} * (abs(v(step) - 18) < 0.5 ? 0 : 1)
bsel_n2 sel_n2 0 v = {vdd} * (abs(v(step) - 19) < 0.5 ? 0 : 1)
bsel_n3 sel_n3 0 v = {vdd} * (abs(v(step) - 20) < 0.5 ? 0 : 1)
bsel_n4 sel_n4 0 v = {vdd} * (abs(v(step) - 21) < 0.5 ? 0 : 1)
bsel_n5 sel_n5 0 v = {vdd} * (abs(v(step) - 22) < 0.5 ? 0 : 1)
bsel_n6 sel_n6 0 v = {vdd} * (abs(v(step) - 23) < 0.5 ? 0 : 1)
bsel_n7 sel_n7 0 v = {vdd} * (abs(v(step) - 24) < 0.5 ? 0 : 1)
bsel_n8 sel_n8 0 v = {vdd} * (abs(v(step) - 25) < 0.5 ? 1 : 0)
bsel_n9 sel_n9 0 v = {vdd} * (abs(v(step) - 26) < 0.5 ? 1 : 0)
bsel_n10 sel_n10 0 v = {vdd} * (abs(v(step) - 27) < 0.5 ? 1 : 0)
bsel_n11 sel_n11 0 v = {vdd} * (abs(v(step) - 28) < 0.5 ? 1 : 0)
bsel_n12 sel_n12 0 v = {vdd} * (abs(v(step) - 29) < 0.5 ? 1 : 0)
bsel_n13 sel_n13 0 v = {vdd} * (abs(v(step) - 30) < 0.5 ? 1 : 0)
bsel_n14 sel_n14 0 v = {vdd} * (abs(v(step) - 31) < 0.5 ? 1 : 0)

.control
set num_threads=1
save i(vhold_p) i(vhold_n) v(vref) v(ctrl_p) v(ctrl_n)

* Sweep twice: the first pass finds each side's rest point from its
* current and total conductance, the second measures there.
foreach pass 1 2
  dc vstep 0 32 1
  let first_p = 1
  let first_n = 17
  let vref_level = v(vref)[0]
  foreach side p n
    let current = i(vhold_{$side})
    let change = current - current[0]
    let first = first_{$side}
    let g_element = vector(15) * 0
    let k = 0
    while k < 15
      let g_element[k] = abs(change[first + k]) / vref_level
      let k = k + 1
    end
    let g_input = change[32] / 0.01
    let g_total = g_input + mean(g_element) * length(g_element)
    let hold = @vhold_{$side}[dc]
    let rest = hold + current[0] / g_total
    let g_element_{$side} = g_element
    let g_input_{$side} = g_input
    let rest_{$side} = rest
    alter vhold_{$side} dc = $&rest
  end
end

* print each element's error against its side's mean
let element_error_pct = 0
let element_ratio_pct = 0
let square_sum = 0
foreach side p n
  let g_element = g_element_{$side}
  let g_mean = mean(g_element)
  let error = 100 * (g_element / g_mean - 1)
  let k = 0
  while k < 15
    let value = error[k]
    echo "element_error_{$side}{$&k}_pct = $&value"
    let k = k + 1
  end
  let side_max = vecmax(abs(error))
  let element_error_pct = max(element_error_pct, side_max)
  let square_sum = square_sum + mean(error * error) * 15
  echo "element_error_{$side}_pct = $&side_max"

  * ratio of element to input resistor, switches included
  let ratio = g_input_{$side} / g_mean
  let ratio_error = 100 * (ratio / 27 - 1)
  let element_ratio_pct = max(element_ratio_pct, abs(ratio_error))
  let r_element_kohm = 1e-3 / g_mean
  let r_input_kohm = 1e-3 / g_input_{$side}
  let rest = rest_{$side}
  echo "ctrl_{$side}_rest_v = $&rest"
  echo "r_element_{$side}_kohm = $&r_element_kohm"
  echo "r_input_{$side}_kohm = $&r_input_kohm"
  echo "element_ratio_{$side} = $&ratio"
  echo "element_ratio_error_{$side}_pct = $&ratio_error"
end

* spread over both sides, with 28 degrees of freedom after the two means
let element_sigma_pct = sqrt(square_sum / 28)
echo "element_sigma_pct = $&element_sigma_pct"
echo "element_error_pct = $&element_error_pct"
echo "element_ratio_pct = $&element_ratio_pct"
.endc
