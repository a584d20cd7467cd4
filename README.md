# huivcoadc

huivcoadc is a closed-loop ring-oscillator ADC for the phase-current sense channel of a motor-control chip on IHP SG13G2. It converts the differential output of the channel's shunt amplifier (±0.4 V full scale at a 0.6 V common mode) at 2 MS/s over a 10 kHz band, from a 1.2 V supply.

Two pseudo-differential 11-stage current-starved ring VCOs integrate the loop error. Their counted and sampled phases form an 8-bit difference code, and only its 4 MSBs drive a unary 15-element rppd resistor DAC back into the VCO control nodes. The output recombines the coarse code with the first difference of the 4 truncated LSBs, which cancels the truncation error (the Leslie-Singh coarse-fine split), so the rings only see a residue of a few tens of millivolts.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. The project is judged by the `signoff` command, which you need on your machine (see Tools). Until every row is met, `signoff run` ends in `SIGNOFF OPEN` and the open items are listed in `signoff/pending`.

## Block diagram

```
 inp --Rin--+-- ctrl_p --+                        +-- ring P (11 stages) --+-- 11 samplers --+
            |            |   control              |     tap_p -------------|-----------------|--+
 DAC P x15 -+            +-- transconductor ------+                        |                 |  |   adc_logic
 (vref/gnd, Re)          |   (in vco_pair)        +-- ring N (11 stages) --+-- 11 samplers --+  +-> counters, decoder,
 inn --Rin--+-- ctrl_n --+                              tap_n --------------------------------+    difference code,
 DAC N x15 -+                                                                                     recombination -> code, ovr
       ^                                                                                                |
       +--------------------------------- sel_p[14:0], sel_n[14:0] (4 MSBs, unary) ----------------------+
 clk_in -> clk_buf -> samplers and logic          bias_ref -> tail and ring bias
```

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads), not from an extracted layout, and names the testbench run that made it. The noise and start-up rows are from `signoff run signoff/huivcoadc.toml` (the CI check), the other block figures from `signoff sim signoff/huivcoadc.toml BENCH --corner CORNER` on the same design.

| Row or budget | Figure | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_105C | Limit | Run |
|---|---|---|---|---|---|---|
| noise | input-referred noise, 1 Hz to 10 kHz (.noise estimate) | 29.8 uVrms | 26.4 uVrms | 34.1 uVrms | at most 40 | noise |
| startup | bias within 1% after the supply ramp, VCO pair as load | 1.63 us | 1.37 us | 1.14 us | at most 20 | bias_startup |
| (budget) | loop gain b for one coarse step | 1.039 | 0.959 | 1.061 | 0.85 to 1.15 | vco_pair |
| (budget) | control path from a DAC edge to the ring current | 42.1 ns | 48.5 ns | 38.0 ns | at most 50 | vco_pair |
| (budget) | ring rest frequency | 4.50 MHz | 2.85 MHz | 6.16 MHz | 3 to 6 | vco_pair |
| (budget) | sampler decision for 1 mV, worst of 0.25 to 0.75 vdd | 5.75 ns | 10.45 ns | 4.50 ns | at most 50 | sampler |
| (budget) | sampler kick on a 100 fF node | 3.37 mV | 2.55 mV | 4.45 mV | under 5 | sampler |

### Whole converter

The whole converter runs on transistors with the logic in co-simulation (`benches/top_dc.tcl`, `benches/top_ramp.tcl`), and the loop works: at the typical corner it locked from reset at all five DC levels of the run below. Its runs are not yet reliable in ngspice, though. Some of them stop with a time step too small at a clock edge, at every corner, so the two whole-converter benches are kept out of the sign-off configuration, in `benches/whole.toml`, and their rows (ctrl_excursion, main_ramp, idd, dc_codes) stay open in `signoff/pending`. The note "Whole-converter runs stopping on their time step" in `doc/notes` tells what was tried.

The one complete set of five DC levels ran at the typical corner on the first VCO pair, before the NMOS starving lines got their own transconductor branch, with reset released at 12 us and reltol 5e-3 (`signoff sim signoff/huivcoadc.toml top_dc --corner tt_1p20V_27C`, when top_dc was still in that configuration):

| Figure | Value |
|---|---|
| mean code at -0.4, -0.2, 0, +0.2, +0.4 V | -95.25, -47.88, 0.00, 48.13, 96.03 |
| ctrl_excursion_mv (limit 50) | 31.99 |
| idd_ua (limit 150 at tt) | 100.65 |
| offset_lsb, gain_error_pct | 0.00, -0.37 |
| tap edges counted by the logic against the analog crossings | 145 of 145 and 152 of 152 |
| settle_residue_lsb | 0.56 |
| CPU time of one 36.5 us level | 1018 to 1090 s |

On the current design, with the tolerances of the convergence note, the fast corner completed all five levels with Gear integration (`signoff sim benches/whole.toml top_dc --corner ff_1p32V_105C`). Its mean codes were -95.69, -48.16, 0.00, 47.84 and 95.97, with ctrl_excursion_mv 11.24, idd_ua 152.36 (the row bounds the typical corner only), tap edges 164 of 164 and 167 of 167, and 770 to 790 CPU seconds for each 28.5 us level. At the slow corner four levels completed and the +0.2 V level stopped with both Gear and backward Euler. At the typical corner all five levels stopped, with Gear between 3.75 and 12.25 us and with backward Euler at 14.75 and 20.75 us. The ramp stopped at 3.75 us with Gear.

The rows dc_codes, kvco_match, sndr and the logic and flow rows also need the real-number model and the logic flow, which are not built yet.

## Tools

The project needs these tools on the machine, as found on the chip image it is developed on:

| Tool | Used for |
|---|---|
| `signoff` | the sign-off of every row of the specification; only `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and d_cosim | every simulation, and the logic in co-simulation |
| Icarus Verilog 13 | the logic testbench and the co-simulated logic image |
| xschem | netlists of the leaf cells |
| Tcl 8.6 with tcllib | benches, measures and tests |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv MOS, rppd and cap_cmim devices and their models |

`.ci/run` installs the Debian packages it needs (make, tcl, tcllib) and stops if one of the tools above is missing. With the whole-converter benches out of the sign-off run, `bash .ci/run` in a fresh clone took 2 min 13 s of wall time and 5 min 33 s of user CPU on an otherwise idle machine with 8 cores, and 5 min 20 s of wall time while other simulations shared the machine.

## Getting started

Run the whole converter on a full-scale ramp at the typical corner, the main job of the project (note that this run can still stop on its time step, see Results):

```
make ramp
```

Run the tests (measurement code and the logic testbench):

```
make test
```

Both commands build what they need from source first: the netlists of the leaf cells from their xschem schematics and the co-simulated logic image. The ramp covers 76.5 us of circuit time, about 40 CPU minutes at the rate of the DC levels, and prints `inl_lsb` and the sixteen-sample means. `make dc` runs the five DC levels of the typical corner side by side.

## Design

| Block | Kind | Ports | Function |
|---|---|---|---|
| rin_pair | xschem | inp inn ctrl_p ctrl_n vss | two matched rppd input resistors of 19.7 kOhm |
| dac_cell | xschem | vref vss sel out | two inverters on vref and ground driving one rppd element of 27 Rin, at vref while sel is high |
| dac | SPICE | vref vss sel_p[14:0] sel_n[14:0] ctrl_p ctrl_n | 15 dac_cell a side, each its own instance |
| bias_ref | xschem | vdd vss ibias | weak-inversion self-biased reference with start-up, 2 uA out |
| vco_pair | xschem | vdd vss ibias ctrl_p ctrl_n ph_p[10:0] ph_n[10:0] tap_p tap_n | degenerated NMOS transconductor, starving-line mirrors, two 11-stage current-starved rings with 100 fF on every node, tap buffers |
| sampler | xschem | vdd vss clk inp inn q | sense-amplifier flip-flop on two adjacent ring nodes |
| clk_buf | xschem | vdd vss clk_in clk | clock buffer to 22 samplers and the logic |
| adc_core | SPICE | vdd vss vref inp inn clk_in sel_p[14:0] sel_n[14:0] ph_q_p[10:0] ph_q_n[10:0] tap_p tap_n clk | every analog block, with estimated wire loads |
| adc_logic | SystemVerilog | clk rst_n tap_p tap_n ph_p[10:0] ph_n[10:0] sel_p[14:0] sel_n[14:0] code[8:0] ovr | Gray tap counters, phase decoder, difference code, DAC drive, recombination |

The ring phase is 22 times the count of a 5-bit Gray counter on the buffered tap plus the state decoded from the 11 samplers, modulo 704. The difference of the two ring phases is taken in ±352, saturated to 8 bits and split into the coarse code c (4 MSBs) and the remainder l. The P side of the DAC has 7 − c elements at vref and the N side 8 + c, and the output is y = v − l[n−1] + 8. While v is saturated the excess phase is discarded, so the loop relocks within a few samples after an over-range input. Full scale (±0.4 V) maps to y = ±96.

Where a document is cited, it is by title and section. The coarse-fine split and the pivotal counter follow "VCO-based ADC with a simplified DAC for non-linearity correction" (Electronics Letters, 2018), sections "Proposed architecture" and "Practical implementation example".

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cell schematics, the sources of every leaf cell |
| `spice/` | the SPICE levels above the leaf cells (dac, adc_core) |
| `rtl/` | adc_logic in SystemVerilog |
| `benches/` | ngspice testbenches, the whole-converter scripts and their measures |
| `tests/` | tests of the measures and the logic testbench |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | the project's table of design review findings and notes on design failures |

## Open items

Every row of the specification that is not met yet, and every part that is not built yet, is listed with its reason in `signoff/pending`, which CI prints.
