bias_ref start-up from a supply ramp

* ramped reference with its vco_pair load
* The control nodes sit at the input common mode through two rppd of the
* input resistors' size, about 50 mV above their rest with the DAC, and the
* rings run. The resistors are written here rather than taken from the
* front end, so that the bias reference's own configuration needs no other
* drawn cell than the VCO pair.
vramp supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd_ramp 10
vidd vdd_ramp vdd_ref 0
xref vdd_ref 0 ibias bias_ref
vibias ibias load 0
xvco vdd_ref 0 load ctrl_p ctrl_n
+ ring_p10 ring_p9 ring_p8 ring_p7 ring_p6 ring_p5 ring_p4 ring_p3 ring_p2 ring_p1 ring_p0
+ ring_n10 ring_n9 ring_n8 ring_n7 ring_n6 ring_n5 ring_n4 ring_n3 ring_n2 ring_n1 ring_n0
+ tap_p tap_n vco_pair
vcm common 0 pwl(0 0 1u {vcm})
rcm common input 100
xrin_p input ctrl_p 0 rppd w=0.5u l=38.5u m=1 b=0
xrin_n input ctrl_n 0 rppd w=0.5u l=38.5u m=1 b=0

.control
set num_threads=1

* The final current must lie within 1.2 uA to 3.3 uA (see bias_release.sp
* for the reason of the bounds). A reference held off by its own loop reads
* nanoamps, so a current that stays at zero gets no figure.
let running = 0.2e-6
let window = 20e-6

* run the 1 us ramp
save i(vibias) i(vidd)
tran 5n 30u 0 20n
rusage all

* average the last 10 us
meas tran ibias_final avg i(vibias) from=20u to=30u
meas tran idd_final avg i(vidd) from=20u to=30u

* find the last instant outside a 1 % band
let ramp_error = abs(i(vibias) - ibias_final) - 0.01 * abs(ibias_final)
let ramp_outside = (ramp_error gt 0) * time
let settle = vecmax(ramp_outside)

* report the 1 us ramp
if abs(ibias_final) lt running
  echo "bias_startup: ramped reference stayed at zero current"
else
  if settle ge window
    echo "bias_startup: ramped reference still moving in the averaging window"
  else
    let settle_us = settle * 1e6
    let ibias_ua = ibias_final * 1e6
    let supply_ua = idd_final * 1e6
    echo "settle_us = $&settle_us"
    echo "ibias_ua = $&ibias_ua"
    echo "supply_ua = $&supply_ua"
  end
end
.endc

.end
