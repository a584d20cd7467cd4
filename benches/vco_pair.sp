vco_pair tuning, loop gain, control delay and supply current

.include spice/dac.spice

* supplies
vsupply vdd 0 {vdd}
vdut vdd vdd_dut 0
vreference vref_source 0 {vref}
rreference vref_source vref 10

* bias reference, its current read through a 0 V source
xbias vdd 0 ibias_source bias_ref
vbias ibias_source ibias 0

* inputs at vcm through 100 Ohm
vcommon common 0 {vcm}
xsource_p common inp 0 rppd w=2u l=0.77u
xsource_n common inn 0 rppd w=2u l=0.77u

xrin inp inn ctrl_p ctrl_n 0 rin_pair

* DAC selects, c = -1 until 3.2 us, then c = 0
* P side has 7 - c elements at vref, N side 8 + c.
vsel_high sel_high 0 {vdd}
vsel_low sel_low 0 0
vsel_p7 sel_p7 0 pwl(0 {vdd} 3.2u {vdd} 3.2001u 0)
vsel_n7 sel_n7 0 pwl(0 0 3.2u 0 3.2001u {vdd})
xdac vref 0
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_p7
+ sel_high sel_high sel_high sel_high sel_high sel_high sel_high
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_n7
+ sel_high sel_high sel_high sel_high sel_high sel_high sel_high
+ ctrl_p ctrl_n dac

xvco vdd_dut 0 ibias ctrl_p ctrl_n
+ np10 np9 np8 np7 np6 np5 np4 np3 np2 np1 np0
+ nn10 nn9 nn8 nn7 nn6 nn5 nn4 nn3 nn2 nn1 nn0
+ tap_p tap_n vco_pair

* Sampler inputs: every ring node is the inp of one sampler and the inn of
* the next, each an NMOS and a PMOS gate of 0.15u/0.13u
.subckt sampler_inputs node vss vdd
xinp_n vss node vss vss sg13_lv_nmos w=0.15u l=0.13u
xinn_n vss node vss vss sg13_lv_nmos w=0.15u l=0.13u
xinp_p vdd node vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xinn_p vdd node vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends
xlp0 np0 0 vdd sampler_inputs
xlp1 np1 0 vdd sampler_inputs
xlp2 np2 0 vdd sampler_inputs
xlp3 np3 0 vdd sampler_inputs
xlp4 np4 0 vdd sampler_inputs
xlp5 np5 0 vdd sampler_inputs
xlp6 np6 0 vdd sampler_inputs
xlp7 np7 0 vdd sampler_inputs
xlp8 np8 0 vdd sampler_inputs
xlp9 np9 0 vdd sampler_inputs
xlp10 np10 0 vdd sampler_inputs
xln0 nn0 0 vdd sampler_inputs
xln1 nn1 0 vdd sampler_inputs
xln2 nn2 0 vdd sampler_inputs
xln3 nn3 0 vdd sampler_inputs
xln4 nn4 0 vdd sampler_inputs
xln5 nn5 0 vdd sampler_inputs
xln6 nn6 0 vdd sampler_inputs
xln7 nn7 0 vdd sampler_inputs
xln8 nn8 0 vdd sampler_inputs
xln9 nn9 0 vdd sampler_inputs
xln10 nn10 0 vdd sampler_inputs

* tap loads: logic pin and bridge
xtap_p tap_p 0 cap_cmim w=2u l=2u
xtap_n tap_n 0 cap_cmim w=2u l=2u

* start both rings away from their metastable point
.ic v(np0)=0 v(np1)={vdd} v(nn0)=0 v(nn1)={vdd}

.control
set num_threads=1
save vdd np0 nn0 tap_p ctrl_p ctrl_n xvco.vbp_p xvco.vbn_p xvco.vbp_n xvco.vbn_n i(vdut) i(vbias)
tran 2n 6.8u

let half = 0.5 * v(vdd)[0]

* frequencies over 6 whole cycles after each settling
meas tran tp1a when v(np0)=$&half rise=1 td=0.4u
meas tran tp1b when v(np0)=$&half rise=7 td=0.4u
meas tran tn1a when v(nn0)=$&half rise=1 td=0.4u
meas tran tn1b when v(nn0)=$&half rise=7 td=0.4u
meas tran tp2a when v(np0)=$&half rise=1 td=3.6u
meas tran tp2b when v(np0)=$&half rise=7 td=3.6u
meas tran tn2a when v(nn0)=$&half rise=1 td=3.6u
meas tran tn2b when v(nn0)=$&half rise=7 td=3.6u
let fp1 = 6 / (tp1b - tp1a)
let fn1 = 6 / (tn1b - tn1a)
let fp2 = 6 / (tp2b - tp2a)
let fn2 = 6 / (tn2b - tn2a)

* control voltages over the same windows
let vdiff = v(ctrl_p) - v(ctrl_n)
meas tran vd1 avg vdiff from=$&tp1a to=$&tp1b
meas tran vd2 avg vdiff from=$&tp2a to=$&tp2b
meas tran vcp2 avg v(ctrl_p) from=$&tp2a to=$&tp2b
meas tran vcn2 avg v(ctrl_n) from=$&tp2a to=$&tp2b

* supply current over whole cycles of ring P at c = 0
meas tran idd2 avg i(vdut) from=$&tp2a to=$&tp2b
meas tran ibias2 avg i(vbias) from=$&tp2a to=$&tp2b

* tap buffer delay and edge at c = 0
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran tnode when v(np0)=$&half rise=2 td=3.6u
let tstart = tnode - 20n
meas tran ttap when v(tap_p)=$&half rise=1 td=$&tstart
meas tran ttap10 when v(tap_p)=$&low rise=1 td=$&tstart
meas tran ttap90 when v(tap_p)=$&high rise=1 td=$&tstart

* rest frequency at the balance of c = -1 and c = 0
let f0p = (fp1 + fp2) / 2
let f0n = (fn1 + fn2) / 2
let kvco = ((fp1 - fn1) - (fp2 - fn2)) / (vd1 - vd2)
let b = ((fp1 - fn1) - (fp2 - fn2)) / (16 / (22 * 500n))

let f0p_mhz = f0p / 1e6
let f0n_mhz = f0n / 1e6
let kvco_mhz = kvco / 1e6
let idd_ua = idd2 / 1u
let ctrl_p_mv = vcp2 / 1m
let ctrl_n_mv = vcn2 / 1m
echo "f0_p_mhz = $&f0p_mhz"
echo "f0_n_mhz = $&f0n_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz"
echo "loop_gain_b = $&b"
echo "idd_ua = $&idd_ua"
let ibias_ua = ibias2 / 1u
echo "ibias_ua = $&ibias_ua"
let tap_delay_ns = (ttap - tnode) / 1n
let tap_delay_states = (ttap - tnode) * fp2 * 22
let tap_rise_ns = (ttap90 - ttap10) / 1n
echo "tap_delay_ns = $&tap_delay_ns"
echo "tap_delay_states = $&tap_delay_states"
echo "tap_rise_ns = $&tap_rise_ns"
echo "ctrl_p_rest_mv = $&ctrl_p_mv"
echo "ctrl_n_rest_mv = $&ctrl_n_mv"

* control path settling after the c = -1 to 0 edge
* The lines carry a ripple from every stage event, so settle a moving
* average over one ripple period (1/11 of the ring period at c = 0). Both
* lines of ring P are settled, because each has its own path from ctrl.
let ripple = (tp2b - tp2a) / 6 / 11
set ripple_period = "$&ripple"
linearize xvco.vbn_p xvco.vbp_p ctrl_p
let ripple = $ripple_period
let points = length(time)
let step = time[1] - time[0]
let half_window = floor(ripple / step / 2)
let smooth_n = v(xvco.vbn_p) * 0
let smooth_p = v(xvco.vbp_p) * 0
let smooth_c = v(ctrl_p) * 0
let i = half_window
while i < points - half_window
  let smooth_n[i] = mean(v(xvco.vbn_p)[i - half_window, i + half_window])
  let smooth_p[i] = mean(v(xvco.vbp_p)[i - half_window, i + half_window])
  let smooth_c[i] = mean(v(ctrl_p)[i - half_window, i + half_window])
  let i = i + 1
end

* last exit from a 5 % band around the final value
meas tran vbn_before avg smooth_n from=2.9u to=3.2u
meas tran vbn_after avg smooth_n from=3.6u to=3.9u
let vbn_band = vbn_after + 0.05 * (vbn_before - vbn_after)
meas tran vbn_settle when smooth_n=$&vbn_band cross=last from=3.2u to=3.9u
meas tran vbp_before avg smooth_p from=2.9u to=3.2u
meas tran vbp_after avg smooth_p from=3.6u to=3.9u
let vbp_band = vbp_after + 0.05 * (vbp_before - vbp_after)
meas tran vbp_settle when smooth_p=$&vbp_band cross=last from=3.2u to=3.9u
meas tran ctrl_before avg smooth_c from=2.9u to=3.2u
meas tran ctrl_after avg smooth_c from=3.6u to=3.9u
let ctrl_band = ctrl_after + 0.05 * (ctrl_before - ctrl_after)
meas tran ctrl_settle when smooth_c=$&ctrl_band cross=last from=3.2u to=3.9u

let vbn_delay_ns = (vbn_settle - 3.2u) / 1n
let vbp_delay_ns = (vbp_settle - 3.2u) / 1n
let node_delay_ns = (ctrl_settle - 3.2u) / 1n
let delay_ns = vbn_delay_ns
if vbp_delay_ns gt vbn_delay_ns
  let delay_ns = vbp_delay_ns
end
echo "ctrl_node_delay_ns = $&node_delay_ns"
echo "vbn_delay_ns = $&vbn_delay_ns"
echo "vbp_delay_ns = $&vbp_delay_ns"
echo "ctrl_delay_ns = $&delay_ns"
rusage
.endc

.end
