bias_ref release from zero current and a slow supply ramp

* fast_case=1 runs the release, 0 the 1 ms ramp
.param fast_case=1

* reference released from the zero-current state
* Every loop node starts at its off value with the supply up, as after a
* ramp too slow to couple any charge into the loop. Its load is the
* vco_pair bias diode (MB, 2u/4u) alone, which is all that ibias sees at DC.
vheld supply_held 0 {vdd*fast_case}
rheld supply_held vdd_held 10
xheld vdd_held 0 ibias_held bias_ref
vibias_held ibias_held load_held 0
xload_held load_held load_held 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
.ic v(xheld.ngate)=0 v(xheld.cascode)=0 v(xheld.drain2)=0 v(xheld.degen)=0
+ v(xheld.pgate)={vdd}

* reference on a 1 ms supply ramp
* Its load is the bias diode too. The rings would hold the time step near a
* nanosecond for the whole millisecond, about an hour of CPU a corner. At
* about 1 mV/us the ring load couples next to nothing into ibias, so the
* diode stands in for it.
vslow supply_slow 0 pwl(0 0 1m {vdd*(1-fast_case)})
rslow supply_slow vdd_slow 10
xslow vdd_slow 0 ibias_slow bias_ref
vibias_slow ibias_slow load_slow 0
xload_slow load_slow load_slow 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

.control
set num_threads=1

* Final currents must lie within 1.2 uA to 3.3 uA in every case.
* The branch current is n UT ln(8) / R1, so the 2.0 uA of the typical
* corner follows absolute temperature (0.78 to 1.26 of its 27 C value over
* -40 C to 105 C) and the rppd sheet (234 to 286 against 260 Ohm/sq), which
* spans about 1.4 uA (ss, wcs, -40 C) to 2.9 uA (ff, bcs, 105 C). The bounds
* leave about 15 % for the slope factor and the supply. A reference held off
* by its own loop reads nanoamps and fails the lower bound, even though it is
* settled as well as a running one. Both cases therefore print a current
* that stays at zero, so that their rows reject it.
let running = 0.2e-6
let window = 20e-6

* run the release
save i(vibias_held)
tran 5n 30u 0 20n
rusage all

* average the last 10 us and find the last instant outside a 1 % band
meas tran held_final avg i(vibias_held) from=20u to=30u
let held_error = abs(i(vibias_held) - held_final) - 0.01 * abs(held_final)
let held_outside = (held_error gt 0) * time
let restart = vecmax(held_outside)

* check that the released copy starts with its mirror off
let held_current = i(vibias_held)
let held_start = abs(held_current[0])
let held_start_na = held_start * 1e9
echo "bias_release: released reference starts at $&held_start_na nA"

* report the release
* A release that begins above 1 % of the design current was not off, so it
* gets no figure.
if held_start gt 20e-9
  echo "bias_release: released reference was not at zero current at release"
else
  if restart ge window
    echo "bias_release: released reference still moving in the averaging window"
  else
    let release_ua = held_final * 1e6
    echo "release_ua = $&release_ua"
    if abs(held_final) lt running
      echo "bias_release: reference released at zero current did not start"
    else
      let restart_us = restart * 1e6
      echo "restart_us = $&restart_us"
    end
  end
end

* run the 1 ms ramp with the released copy unpowered
alterparam fast_case=0
reset
save i(vibias_slow)
tran 1u 1.05m 0 2u
rusage all

* average the last 20 us after the ramp
meas tran slow_final avg i(vibias_slow) from=1.03m to=1.05m
let slow_error = abs(i(vibias_slow) - slow_final) - 0.01 * abs(slow_final)
let slow_outside = (slow_error gt 0) * time
let slow_settle = vecmax(slow_outside)

* report the 1 ms ramp
if abs(slow_final) lt running
  echo "bias_release: reference on the 1 ms ramp stayed at zero current"
end
if slow_settle ge 1.03e-3
  echo "bias_release: reference on the 1 ms ramp still moving in the averaging window"
else
  let slow_ramp_ua = slow_final * 1e6
  echo "slow_ramp_ua = $&slow_ramp_ua"
end
.endc

.end
