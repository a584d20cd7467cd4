sampler: wrong sign at the low ring crossing
============================================

Failure
-------

Adjacent ring nodes cross near 0.2 vdd on one edge and near 0.73 vdd on the
other (the sampler part of "Mismatch of the DAC and the samplers"), but the ``sampler`` testbench checked the 1 mV
decision only from 0.25 vdd up. It failed there already at
``ss_1p32V_m40C``, where both 1 mV cycles at 0.25 vdd came out with the
wrong sign. With the testbench extended to 0.2 vdd, the sampler as drawn
then also failed at the sign-off slow corner: at ``ss_1p08V_m40C`` both
0.2 vdd cycles were wrong (``wrong_cycles = 2``), and so was the 100 mV
decision before each of them.

Cause
-----

At 0.2 vdd, ss and -40 C the NMOS input pair (0.15u/0.5u) has its gates at
0.216 V. An operating point of one such device at 0.5 V drain gives 62 pA,
against 1.8 uA for the bypass device M4 (0.15u/10u, gate on vdd) at the same
corner. The pair then adds practically nothing to the discharge of xp and
xn, and the decision is set by charge terms of the latch that do not follow
the input, so even 100 mV can come out inverted. Raising the pair's share by
biasing M4 and M5 from a separate level, as proposed after the first
crossing run, does not help here, because at 1.08 V that level is vdd
itself and the failure is at 1.08 V. The pair needs gate drive that it does
not get at this common mode.

A second fault showed up in the attempts. In a copy of the cell with fixed
inputs at 0.216 V and a 0.1 ns clock edge, xp rose to 1.85 V at ss on a
1.08 V supply when M1 pulled the tail from 0.98 V to ground. Without M4 in
that copy, xp rose to 1.13 V. The quasi-static model draws part of the
change of channel charge of the long bypass (1.5 um2 of gate) from xp at
once. With a PMOS device draining into xp, that overshoot turned
the device on backwards and kicked its gate by up to 10.8 mV. With the
bypass at 2u, as the sampler is now, xp rose to 1.23 V.

Attempts
--------

Each attempt is one circuit, simulated on a short testbench kept out of the
repository: one sampler with a 5.5u x 5.5u MIM capacitor standing in for
the other 21 on the clock, the clock source, clock buffer and ring-node
model of the ``sampler`` testbench, and a 1 mV decision after a 100 mV one
of the opposite sign, both signs, at 0.18, 0.2, 0.25, 0.35, 0.5, 0.65 and
0.75 vdd. As drawn it gave the same kick as the ``sampler`` testbench (3.25
against 3.26 mV at tt, 4.30 against 4.31 mV at ff). Wrong counts the 1 mV
cycles that were wrong or not decided, out of 14. Unless stated, an attempt
keeps the devices of the one before it.

===  ==================================================  ==========================  ========================
No.  Circuit                                             Wrong, worst decision       Kick, other
===  ==================================================  ==========================  ========================
1    as drawn (25 devices)                               ss: 4 (0.18 and 0.2 vdd),   3.25 mV tt, 4.30 mV ff
                                                         ss_1p32V_m40C: 2 (0.18)
2    as drawn, bypass M4 and M5 at 0.15u/2u              ss: 6                       4.03 mV ff
3    as drawn, plus a PMOS pair 0.15u/1u from ptail      ss: 0, 15.7 ns;             9.0 mV ss, 10.8 mV
     into xp and xn, ptail fed from vdd through two      ss_1p32V_m40C: 0, 10.5 ns   ss_1p32V_m40C (the
     series PMOS 0.15u/1u with gates on setp and setn                                overshoot above)
4    as 3, PMOS pair draining into outp and outn         ss: 0, 16.5 ns;             2.45 mV ss, 0.58 uA a
                                                         ss_1p32V_m40C: 2 (0.18,     sampler at
                                                         no decision)                ss_1p32V_m40C
5    as 3, PMOS pair 0.15u/0.13u, bypass 0.15u/2u        ss, ss_1p32V_m40C, tt, ff:  5.08 mV ff
     (29 devices)                                        0, 6.22 ns at ss
6    as 5, bypass back at 10u                            ss: 0, 14.6 ns              5.37 mV ff
7    as 5, NMOS pair 0.15u/0.3u                          ss, ff: 0, 6.22 ns          3.79 mV ff
8    as 7, without the xp and xn precharge M12, M13      tt: 2 (0.75 vdd),           q kept its last state
                                                         ss_1p32V_m40C: 2 (0.65)
9    as 7, without the kick compensation M14, M15        ss, ff: 0                   6.05 mV ff
10   as 1 with the NMOS bypass replaced by PMOS from xp  ss: 8 (0.18 to 0.35 vdd),   no added device
     and xn to the tail, gates crossed on inn and inp,   tt: 4
     NMOS pair 0.15u/0.3u
11   as 5, NMOS pair 0.15u/0.13u, without M14 and M15    every corner: 0,            3.99 mV ff
     (27 devices), kept                                  6.37 ns at ss
===  ==================================================  ==========================  ========================

Attempt 3 showed that a PMOS pair gives the right sign at the low common
mode, where its gates are 0.86 V below vdd at ss. Attempt 4 needs the PMOS
pair weaker than the discharge through M6 and M7, which it was not at
1.32 V, and it drew 2.5 times the current of attempt 3 at ss. Attempt 10
would have cost no device, but xp only falls to inn plus a PMOS threshold
(0.75 V at ss in the copy of the cell above), which leaves M6 too little
gate drive to discharge outp.

The kick of attempts 5 to 11 is set by the drains of the two pairs, which
swing the full supply at both clock edges, and by the channel charge of the
NMOS pair. A minimum NMOS pair has so little channel charge that the
compensation devices are no longer needed, and removing them pays for two
of the four added devices.

Fix
---

Attempt 11 is the sampler now (``xschem/sampler.sch``). The NMOS pair M2,
M3 is 0.15u/0.13u and decides from the middle of the range up. A PMOS pair
M14, M15 (0.15u/0.13u, gates on inp and inn) feeds xp and xn from ptail,
and ptail is fed from vdd through M26 and M27 (0.15u/1u) in series, with
their gates on setp and setn. While clk is low, xp, xn and ptail sit at
vdd and the PMOS pair carries no current. After the rising edge, xp and xn
fall through the bypass and the NMOS pair while the PMOS pair charges them.
With inp above inn it charges xp less, which is the same sign as M2. Once
setp or setn rises, M26 or M27 opens and the PMOS pair stops. The bypass
M4, M5 is 0.15u/2u, and the kick compensation is gone. The ports and q's
timing are unchanged. The clock now drives only M1 and M10 to M13 in each
sampler, and its edge at the 22 samplers rose in 73 ps at tt against 77 ps
before.

Figures
-------

Each row comes from ``signoff sim signoff/huivcoadc.toml sampler --corner
CORNER`` for the sign-off corners and ``signoff sim benches/crossings.toml
sampler --corner CORNER`` for the crossings, with 22 samplers on clk_buf and
the testbench extended to 0.2 vdd. Decision times are in ns, the slower of
the two signs, at the common mode given as a share of vdd. Kicks are in mV
on a 100 fF node held through 100 kOhm.

=================================  =====  =====  =====  =====  =====  =====  ====  =====  ===========
Corner                             0.2    0.25   0.35   0.5    0.65   0.75   kick  wrong  22 samplers
=================================  =====  =====  =====  =====  =====  =====  ====  =====  ===========
``tt_1p20V_27C``                   4.22   4.19   4.05   3.12   2.45   2.31   2.99  0      1.70 uA
``ss_1p08V_m40C``                  6.12   6.03   5.95   6.32   4.47   3.82   2.18  0      1.33 uA
``ff_1p32V_105C``                  4.13   3.88   3.13   2.19   1.90   1.85   3.95  0      2.50 uA
``ss_1p32V_m40C``                  3.49   3.46   3.40   2.90   2.21   2.03   2.85  0      1.74 uA
``ff_1p08V_105C``                  5.19   5.04   4.42   3.18   2.67   2.54   3.15  0      1.96 uA
``ff_1p32V_105C_passives_wcs``     4.19   3.94   3.19   2.26   1.96   1.91   3.37  0      2.52 uA
``ss_1p08V_m40C_passives_bcs``     6.03   5.94   5.87   6.21   4.39   3.76   2.56  0      1.31 uA
=================================  =====  =====  =====  =====  =====  =====  ====  =====  ===========

The slowest decision is now at 0.5 vdd at ss, where neither pair has much
gate drive, and is 6.32 ns against 14.96 ns before (then at 0.25 vdd). The
short testbench also gave every decision right with a 1 mV input after a
100 mV or a 1 mV one of either sign, at 0.18, 0.2, 0.25 and 0.75 vdd at tt,
ss, ff and ``ss_1p32V_m40C``, so q carries no memory of the last cycle.

On the extended testbench at ``tt_1p20V_27C``, run side by side with plain
ngspice, the sampler as drawn took 160 s of
CPU time and this one 162 s. As drawn it decided in 8.32 ns at worst there
(0.2 vdd), and the 22 samplers drew 2.50 uA.

The mismatch figures of the new sampler are in "Mismatch of the DAC and the
samplers".

Runs
----

- ``signoff sim signoff/huivcoadc.toml sampler --corner
  tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_105C -j 2``
- ``signoff sim benches/crossings.toml sampler --corner
  ss_1p32V_m40C,ff_1p08V_105C,ff_1p32V_105C_passives_wcs,ss_1p08V_m40C_passives_bcs
  -j 2``
- the extended testbench with the sampler as drawn at ``ss_1p08V_m40C`` and
  ``tt_1p20V_27C``, and the attempts on the short testbench, all with
  ngspice 45 and the kit's ``.spiceinit`` in the run folder
