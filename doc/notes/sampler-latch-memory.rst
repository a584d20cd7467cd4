sampler latch memory
====================

The sampler is a StrongARM latch followed by a set-reset latch that holds q
for the whole clock period. q is high when inp was above inn at the rising
clock edge. This note covers the first cut and its fixes, when the cell had
25 devices. The input stage has changed since, as the table shows and the
note "sampler: wrong sign at the low ring crossing" tells.

==========  ==========================================================  ==========================================
Devices     Function in this note                                       Now
==========  ==========================================================  ==========================================
M1          clocked tail                                                same
M2, M3      input pair, 0.15u/0.5u                                      NMOS pair, 0.15u/0.13u
M4, M5      bypass from xp and xn to the tail, gate on vdd, 0.15u/10u   same, 0.15u/2u
M6 to M9    latch pairs                                                 same
M10 to M13  precharge of outp, outn, xp and xn                          same
M14, M15    kick compensation, gate on the input, drain and source      PMOS pair from ptail into xp and xn,
            on clk                                                      0.15u/0.13u
M16 to M19  readout inverters with a low threshold                      same
M20, M21    set and reset of the q latch                                same
M22 to M25  q latch with weak pull-ups                                  same
M26, M27    (none)                                                      supply of ptail, opened by setp or setn
==========  ==========================================================  ==========================================

Ring nodes were then taken to cross near 0.3 vdd in one direction and near
0.7 vdd in the other (they cross near 0.2 and 0.73 vdd), so the sampler must
decide a 1 mV difference at any common mode from 0.2 to 0.8 vdd. The
testbench checked 0.25, 0.35, 0.5, 0.65 and 0.75 vdd, each sign once, and
every 1 mV cycle followed a 100 mV decision of the opposite sign at the same
common mode. It checks 0.2 vdd as well now.

Failures
--------

The first cut had no bypass devices and a readout inverter with a short
NMOS. Three faults showed up.

* At ss, -40 C and 1.08 V a 1 mV input at 0.25 vdd was not resolved within
  the clock-high phase, and at 0.35 vdd it took 44 ns. The input pair sits in
  weak inversion there and was the only path that discharged xp and xn.
* At the typical corner near 0.35 vdd the decision depended on the previous
  cycle. outp and outn fall together before they separate, and the deeper
  they fall the more the readout inverters conduct. Their load (the set-reset
  latch) depends on q, so the two sides were loaded differently by the state
  left from the last cycle.
* The kick reached 5.4 mV at the typical corner and 8.1 mV at ff, 105 C and
  1.32 V at 0.75 vdd, because the channel charge of the input pair grows with
  the common mode.

Fix
---

M4 and M5 discharge xp and xn at every common mode. They are long, so most
of the current still flows through the input pair where it conducts. xp and
xn start from vdd every cycle, so the pair has its full drain voltage while
the weak-inversion difference builds up. A decision at 0.25 vdd and ss then
takes about 10 ns.

The readout inverters have a long NMOS (low threshold) and a long, weak PMOS.
At ss outp and outn fall together to about 0.55 V before they separate, and
setp and setn stay within a few millivolts of ground until then, so the state
of the q latch no longer reaches outp and outn.

M14 and M15 hold a channel while clk is low. The rising clock removes it
and gives back charge of the opposite sign to the charge the input pair
draws from its gate. Both charges grow with the common mode, so the
compensation holds across the range. At 0.2 um length the worst kick is 4.4 mV.
In a run at ff with one sampler and a lumped clock load, 0.5 um devices
overcompensated (8.2 mV against 7.1 mV without them).

A complementary input (a PMOS pair in series with the PMOS latch devices,
each with its own bypass) was simulated and rejected. With stiff sources it
still gave the wrong sign at 0.25 vdd and ss, because the PMOS pair acts only
as a series resistance once the latch has started to regenerate. A starved
tail also gave the wrong sign, because the input-dependent gate capacitance of
the pair then outweighed the current difference.

Figures
-------

Each corner was measured with
``signoff sim signoff/huivcoadc.toml sampler --corner CORNER`` on the
schematic, with 22 samplers on clk_buf. Decision times are in ns and are the
slower of the two signs. Kicks are in mV on a 100 fF node held through
100 kOhm.

=============  ======  ======  ======  ======  ======  ========  ===========
Corner         0.25    0.35    0.5     0.65    0.75    kick max  22 samplers
=============  ======  ======  ======  ======  ======  ========  ===========
tt_1p20V_27C   5.75    4.36    2.91    2.40    2.25    3.37      2.14 uA
ss_1p08V_m40C  10.45   8.26    5.22    3.69    3.35    2.55      1.64 uA
ff_1p32V_105C  4.50    3.24    2.35    2.03    1.91    4.45      3.31 uA
=============  ======  ======  ======  ======  ======  ========  ===========

Every 1 mV cycle came out with the right sign, and q stayed on its rail from
55 ns after the edge to the next rising edge. The current at ff, 105 C and
1.32 V is 10% above the 3 uA that the analog current budget assigns to the
samplers at the typical corner.

The testbench prints ``decision_ns`` as 1000 when any 1 mV cycle is wrong,
slower than 50 ns or not held, and ``wrong_cycles`` counts such cycles.
