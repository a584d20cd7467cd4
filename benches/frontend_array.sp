frontend array matching, resistor ratio and control node balance

.include benches/lib/frontend_switching.sp

.control
* Drive the control nodes in antiphase at the rest point of c = 0, as a DAC
* step moves them. 100 kHz lies far below the corner of a 531 kOhm element
* with its distributed capacitance, so Im(Y) / omega is each node's own load.
ac lin 1 100k 100k
let omega = 2 * pi * real(frequency)
let cap_p = imag(-i(vhold_p) / v(ctrl_p)) / omega
let cap_n = imag(-i(vhold_n) / v(ctrl_n)) / omega
let ctrl_cap_p_ff = real(cap_p) / 1f
let ctrl_cap_n_ff = real(cap_n) / 1f
let balance = 100 * (ctrl_cap_p_ff / ctrl_cap_n_ff - 1)
let ctrl_cap_balance_pct = abs(balance)
echo "ctrl_cap_p_ff = $&ctrl_cap_p_ff"
echo "ctrl_cap_n_ff = $&ctrl_cap_n_ff"
echo "ctrl_cap_balance_signed_pct = $&balance"
echo "ctrl_cap_balance_pct = $&ctrl_cap_balance_pct"
rusage all
.endc

.end
