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

The datasheet, `doc/datasheet/datasheet.md`, holds every row of the specification with its minimum, typical and maximum over the corners and samples, as the last `signoff run` of the four configurations printed them, each marked as model, transistors or logic, with the main curves. `make datasheet` builds it from those runs. Each table below names the run behind its figures: the recorded CI run (section Sign-off cost) or single `signoff sim` runs while designing.

The VCO pair is simulated from its drawn and extracted layout in every bench (capacitance only, `signoff extract`), and the other blocks from their schematics with estimated wire loads. The table below comes from `signoff sim signoff/huivcoadc.toml BENCH --corner CORNER` on the circuit, which this change left as it was. The noise, startup and bias-current rows gave the same figures in `signoff run signoff/huivcoadc.toml` of the recorded CI run. The budget benches (vco_pair, sampler, clk_buf, dac_mismatch, sampler_offset) hold no row, so `signoff run` skips them and their figures come from `signoff sim` alone.

| Row or budget | Figure | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_105C | Limit | Run |
|---|---|---|---|---|---|---|
| noise | input-referred noise, 1 Hz to 10 kHz (.noise estimate) | 33.2 uVrms | 30.0 uVrms | 37.3 uVrms | at most 40 | noise |
| startup | bias within 1% after a 1 us supply ramp, VCO pair as load | 1.63 us | 1.37 us | 1.14 us | at most 20 | bias_startup |
| (own rows) | bias current after a 1 us ramp, a 1 ms ramp and a release from zero current | 2.04 uA | 1.42 uA | 2.67 uA | 1.2 to 3.3 | bias_startup |
| (budget) | loop gain b for one coarse step | 1.027 | 0.888 | 1.108 | 0.85 to 1.15 | vco_pair |
| (budget) | control path from a DAC edge to the ring current | 40.8 ns | 46.8 ns | 37.0 ns | at most 50 | vco_pair |
| (budget) | ring rest frequency | 4.29 MHz | 2.76 MHz | 5.74 MHz | 3 to 6 | vco_pair |
| (budget) | sampler decision for 1 mV, worst of 0.2 to 0.75 vdd | 4.22 ns | 6.32 ns | 4.13 ns | at most 50 | sampler |
| (budget) | sampler kick on a 100 fF node | 2.99 mV | 2.18 mV | 3.95 mV | under 5 | sampler |
| (budget) | DAC switch drop, share of the element, worst state | 0.058 % | 0.064 % | 0.066 % | at most 0.1 | dac_mismatch |

The schematic of the VCO pair (`signoff sim ... vco_pair --schematic`, same design) gives a rest frequency of 2.91 MHz, a loop gain of 0.935 and a control delay of 43.8 ns at ss_1p08V_m40C. The extracted pair runs about 5% slower, because each ring node carries 6 to 10 fF of wiring. The rest frequency at ss is below the plan's 3 MHz on both, and `signoff/pending` lists it.

### Whole converter

The whole converter runs on transistors with the logic in co-simulation (`benches/top_dc.tcl`, `benches/top_ramp.tcl`). Each DC level and each ramp segment is one ngspice process from a 1 us supply ramp, with reset released at 2.1 us, all with the one option set of the whole-converter script (`reltol=5e-3 klu xtrtol=7 chgtol=1e-16`). A DC level settles for 20 samples and records 16, four periods of the steady 4-sample code pattern. The ramp runs as four segments of 32 recorded samples after 16 settling samples.

| Figure | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_105C | Limit |
|---|---|---|---|---|
| mean code at -0.4, -0.2, 0, +0.2, +0.4 V | -95.56, -48.44, 0, 47.25, 95.56 | -95.69, -47.88, 0, 47.81, 96.19 | -95.50, -47.31, 0, 47.69, 95.00 | |
| code_error_lsb: transistor means at 0 and ±0.2 V against the model's | 0.750 | 0.375 | 1.250 | at most 2 |
| ctrl_excursion_mv | 11.37 | 11.26 | 11.45 | at most 50 |
| idd_ua | 108.35 | 70.86 | 151.48 | at most 150 at tt |
| offset_lsb, gain_error_pct | 0, -0.456 | 0, -0.065 | 0, -0.781 | reported |
| tap edges counted by the logic against the analog crossings, zero level | 79 of 79, 79 of 79 | 52 of 52, 52 of 52 | 107 of 107, 109 of 109 | |
| first_valid_sample, worst level | 16 | 18 | 12 | |
| settle_residue_lsb | 1.125 | 1.125 | 0.875 | |
| main_ramp: inl_lsb of the 16-sample means (span 166.56 LSB) | 0.708 | | | at most 2 |
| analysis time of each level or ramp segment | 399 to 533 s, ramp 520 to 534 s | 371 to 385 s | 516 to 551 s | |

The figures are those of the recorded CI run below (`signoff run signoff/huivcoadc.toml`, top_dc and top_ramp). A start at full scale reads reset codes for the first 9 samples after the release, then saturated codes of the opposite sign while the DAC leaves its reset code, and reaches its settled band by sample 18 at the slow corner (`first_valid_sample`). With 16 settling samples the first two recorded samples of the slow full-scale levels were still slewing (control excursion 32.74 mV at ss in the CI run of 9d78c9c), so the levels now settle for 20 samples. On the design before the crossing repairs the +0.4 V level at tt gave a mean code of 95.344 at reltol 5e-3, 95.031 at 2e-3 and 95.062 at 1e-3 over 32 samples, with the same control excursion within 0.01 mV, so the loose tolerance moves a mean by 0.28 LSB there (design review item W3, open in `signoff/pending`).

### Real-number model

`model/huivcoadc_model.sv` is the loop written as its equations in SystemVerilog, with the very adc_logic of `rtl/` inside it. `doc/model.rst` describes its equations, its parameter file and its benches. Every bench that uses the model first simulates the block parameters at its own corner and mismatch sample (`benches/lib/model.tcl`): the input resistors, each DAC element through the level netlist of the DAC, the control-path and tap delays at a DAC step, the tuning table of both rings on the extracted VCO pair, the sampler decision, the input-referred noise of the noise testbench and the ring jitter from the .noise of the starving units. Each ring follows a local cubic law through its 18 table points, a quarter coarse step apart within two steps of rest, and each table level is counted over whole periods of the beat between the two rings, which pull each other by about 0.1% (note "Model SNDR: limited by the tuning table"). The model adds the noise and the jitter as seeded Gaussian sources.

| Figure | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_105C | Limit |
|---|---|---|---|---|
| kvco_match: local gain error, converter configuration | 0.514 % | 0.523 % | 1.083 % | at most 3 |
| kvco_match: local gain error, VCO pair alone | 0.791 % | 0.791 % | 0.463 % | at most 3 |
| kvco_shape: model against transistors between table points, converter | 0.056 % | 0.076 % | 0.217 % | at most 0.4 |
| kvco_shape, VCO pair alone | 0.157 % | 0.115 % | 0.065 % | at most 0.4 |
| sndr_db, no mismatch (row sndr_typical at tt) | 68.90 | | | at least 60 |
| sndr_db, five mismatch samples | 67.83 to 68.61 | 64.81 to 67.45 | 67.17 to 70.01 | at least 60, stretch 70 |
| loop_gain_b of the model, five samples | 1.012 to 1.020 | 0.879 to 0.898 | 1.087 to 1.094 | |
| jitter_uvrms, estimate from .noise, five samples | 14.2 to 15.6 | 12.7 to 14.2 | 15.6 to 16.9 | |
| noise_uvrms of the noise testbench | 33.21 | 29.96 | 37.25 | at most 40 (row noise) |

The figures are those of the recorded CI run below. The VCO pair's own configuration runs model_kvco on the pair alone, its control nodes driven through the resistance of the input resistors and the DAC (12.7 kOhm at tt) and its bias from a 2 uA source. The bound of kvco_shape, a row of the project's own, follows from the row sndr: a misfit of the law of 0.4% of a coarse step adds at most a quarter of the in-band error power at 60 dB (doc/model.rst, section Benches). The stretch row is missed at tt and ss after three recorded attempts, two of them on the circuit (note "Model SNDR: limited by the tuning table"), so it stays in `signoff/pending` with its best figure.

### Logic around the model

The logic bench runs adc_logic inside the real-number model in Icarus, with the model's design parameters and seed 1 (`signoff sim signoff/huivcoadc.toml logic --corner tt_1p20V_27C`). It made 183 checks over 3170 samples and all of them passed (failures 0, reset_unknowns 0). It also prints `first_valid_sample`, the first sample after reset release from which every code of every start stays within 16 LSB of its settled mean (16 with the committed model, sample 1 being the first falling clock edge after the release). The datasheet's start-up section gives it beside the same figure from the whole-converter traces.

The self-checking testbench of adc_logic alone (`make test-logic`) gave 649 passed and 0 failed, with no listed miss. Its five start cases at full scale used to show the late ring's phase stepping by a cycle once, because that ring's counter lost the tap edges that released its reset synchroniser. The counter now counts every edge from the release (note "Start from reset at full-scale input").

| Case | What is checked |
|---|---|
| 13 DC levels from -0.4 to +0.4 V | mean of 32 samples after 16 settling within 1.5 LSB of 240 vin, and every sample within 16 LSB of it after at most 16 samples |
| ramp from -0.4 to +0.4 V in 1024 samples | 16-sample means within 2 LSB of the ideal line (worst 0.625 LSB) |
| ±0.6 V held for 120 samples, then 0 or ±0.4 V | code +120 or -120 with ovr asserted from the eighth sample on, then as a DC level |
| steps from -0.4 to +0.4 V and back | as a DC level |
| reset released at ±0.4 V, and asserted between clock edges at +0.2 and -0.3 V | reset values at every sample in reset, the first valid code within 10 samples of the release, then as a DC level |
| start with unknown inputs | tap_p, tap_n, ph_p, ph_n and rst_n unknown until reset is asserted, then every unknown output bit at a rising clock edge counts in reset_unknowns |

The planted logic fault (`tests/faults/logic_fall_copy_edge.patch`) takes the copy of the ring count on the rising tap edge instead of the falling one. With it the bench gave failures = 41.

### Logic flow

adc_logic goes through the stock OpenROAD flow of the kit (`benches/flow.tcl`, which runs `make flow`), from synthesis to a routed and filled layout. The flow times and repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners together, with a 5% early and late derate on cells and nets, and its last timing uses the extracted parasitics of the routed layout.

| Row | Figure | Limit |
|---|---|---|
| flow_setup | 8.683 ns, worst over both corners (slow, the 10 ns budget of the sel_n outputs) | at least 0 |
| flow_hold | 0.112 ns (fast, a code register) | at least 0 |
| flow_violations | 0 routing DRC errors and 0 antenna nets | at most 0 |
| logic_power | 39.3 uW at the typical library corner | reported |

The run is `signoff sim signoff/huivcoadc.toml flow --corner tt_1p20V_27C` on the committed logic. The flow runs on two threads, most of its time in detailed routing, and prints its CPU time as `flow_cpu_s`. The die is 195 um square.

The power is that of the routed netlist, simulated in Icarus at 2 MS/s with its activity read back into OpenROAD. The two stand-in rings run at the typical rest frequency of 4.29 MHz and are pulled apart by a 10 kHz tone, so the codes sweep over about half of full scale. The samplers decide 10 ns after the rising clock edge. The routed netlist and the RTL gave the same range of codes in this testbench (-8 to 104).

The kit has no falling-edge flip-flop, so each register on a falling edge (the DAC drive, the code and the counters' falling copies) is a rising-edge flip-flop behind a clock inverter of its own, 70 in all. Synthesis infers no latch, and the timer finds no combinational loop and no unconstrained endpoint.

The constraints are in `flow/constraint.sdc`.

| Clock or port | Constraint |
|---|---|
| clk | 500 ns |
| tap_p, tap_n | 100 ns each, shorter than the ring period of 111 ns at over-range on the fast corner |
| ph_p, ph_n | 2 to 50 ns after the rising clock edge |
| sel_p, sel_n, code, ovr | launched on the falling edge, required 10 ns after it |
| tap counters into the clock domain | at most 10 ns of path, no hold check |
| rst_n | at most 10 ns of path into each synchroniser, no removal check |

The clock domain reads a tap counter only when that counter last changed at least five ring states before the edge (25 ns at 9 MHz), and discards the other one. That is why the crossing from either tap domain is held to a path bound instead of being cut. The 10 ns bound leaves 15 ns for the two clock trees.

### Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/dac_select_wiring.patch` | DAC element p6 wired to the select of p5 in the DAC level | the row sndr_typical of the project's own, model_sndr at tt without mismatch, one run instead of the fifteen of the row sndr |
| `tests/faults/bias_startup_kick_gate.patch` | the gate of the bias reference's start-up kick device on ngate | the row bias_release_current of the bias_release testbench (no current after release from the zero-current state) |
| `tests/faults/logic_fall_copy_edge.patch` | the falling-edge copy of a ring count taken on the rising edge | the row logic_bench (41 failed checks) |
| `tests/faults/vco_pair_stage_via.patch` | a via left out in every ring stage of the VCO pair layout | LVS of `signoff/vco_pair.toml` |
| `tests/faults/frontend_unit_length.patch` | DAC element p5 drawn from units 0.7% long in the front-end layout, which LVS passes | the row element_error of `signoff/frontend.toml` |

### Mismatch

With five mismatch samples, the 30 DAC elements spread by 0.094% (pooled sigma, against the 0.1% budget) and the samplers by 54 mV at the low ring crossing and 62 mV at the high one (`sampler_offset`, typical corner), under 1 ns of ring phase against 11 ns a phase state. At the zero level of the whole converter (`make offset-mismatch`, typical corner) the five samples gave offsets of 0.875, 0.031, 0.219, -1.062 and -0.281 LSB, a sigma of 0.71 LSB (3.0 mV at the input), against 0 without mismatch; that run was made before the corner-crossing repairs of the sampler and the VCO pair and was not repeated after them. `doc/mismatch.rst` has each sample.

### Layout

Three analog blocks are drawn, each by one Magic script in `layout/` that places the kit's devices, and each is judged by a configuration of its own with zero DRC errors and an LVS match. The areas are the `CELL.area_um2` figures of those sign-offs.

| Block | Script | Size | Area | Matching | Picture |
|---|---|---|---|---|---|
| vco_pair | `layout/vco_pair.tcl` | 134.9 um by 96.2 um | 12977 um2 | rings side by side, mirrored about the shared ground rail (note "vco_pair layout") | `doc/vco_pair_layout.png` |
| frontend | `layout/frontend.tcl` | 129.6 um by 436.0 um | 56508 um2 | 276 equal rppd units of 0.5 um by 116.06 um in three rows with dummies, each element a cluster of three units in every row, P and N elements mirrored about the middle so that every centroid lies within a sixth of a strip of the centre, switches in a row above, guard ring | `doc/frontend_layout.png` |
| bias_ref | `layout/bias_ref.tcl` | 44.0 um by 45.3 um | 1993 um2 | M1 in the centre of the eight units of M2 with dummies, the PMOS mirror units side by side with dummies, R1 as four series strips between dummies, substrate ties along the rail, up both sides and beside the start-up kick device, every part of N+Activ within 20 um of one (note "bias_ref layout") | `doc/bias_ref_layout.png` |

The planted fault of the VCO pair, a via left out in every ring stage, is caught by LVS. The front end's, one element drawn from units 0.7% long, passes LVS and is caught by its row element_error. The converter's benches simulate the VCO pair from its layout and still simulate the front end and the bias reference from rin_pair, the dac level and the schematic of bias_ref, because the converter on the drawn blocks summed 7.29 hours of analysis time in a trial CI run, and its row sndr lost four of fifteen mismatch samples there (`signoff/pending`, core-on-drawn-blocks).

### Front end and bias reference, drawn

The front end and the bias reference are judged drawn and extracted in configurations of their own, `signoff/frontend.toml` (the front end with the drawn VCO pair) and `signoff/bias_ref.toml` (the reference with the drawn VCO pair as load). The front end is simulated from Magic's extraction with the couplings under 0.1 fF grounded at both ends (note "Extracted front end: the sparse solver and coupling capacitors"). The figures are those of the recorded CI run below, the startup row's those of the CI run of 50e16a4.

| Row | Figure | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_105C | Limit |
|---|---|---|---|---|---|
| noise (locked) | input-referred noise, drawn front end and VCO pair, bias from a 2 uA source | 33.06 uVrms | 28.13 uVrms | 38.20 uVrms | at most 40 |
| element_error (own) | largest element conductance error against its side's mean, no mismatch | 0.000001 % | 0.00008 % | 0.00003 % | at most 0.02 |
| element_ratio (own) | input-resistor to element conductance against 27 | 0.060 % | 0.064 % | 0.062 % | at most 1 |
| ctrl_cap_balance (own) | capacitance of ctrl_p against ctrl_n | 0.052 % | 0.052 % | 0.051 % | at most 2 |
| dac_mismatch (own, stretch) | largest element error, five mismatch samples | 0.187 to 0.265 % | 0.187 to 0.265 % | 0.188 to 0.264 % | 0.1 |
| startup (locked) | drawn bias reference within 1% after a 1 us supply ramp, drawn VCO pair as load | 1.61 us | 1.39 us | 1.20 us | at most 20 |

Each bound of the project's own rows is derived beside it in `signoff/frontend.toml`. The largest element error of a mismatch sample is over 0.1% in every sample, as it was with the single-strip elements of the dac level, because the 0.1% budget holds the sigma of one element (0.081% to 0.109% over the five samples); the row records it as a stretch row (note "frontend: DAC element mismatch at the budget"). The noise testbench of the front end feeds the pair from a plain 2 uA source, so at ss and ff it differs from the converter's noise row, whose bias reference gives 1.42 and 2.67 uA there; with the source set to those currents the two agreed within 0.4 uVrms (`signoff sim` runs while the front end was drawn).

In a trial of the converter on the drawn front end and bias reference (branch core-drawn, `signoff sim ... vco_pair`, not landed, `signoff/pending`), the VCO pair testbench gave these figures beside those of the converter as it stands:

| Figure | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_105C |
|---|---|---|---|
| loop gain b, schematic DAC and bias reference | 1.027 | 0.888 | 1.108 |
| loop gain b, drawn front end and bias reference | 1.027 | 0.887 | 1.108 |
| control delay, schematic DAC and bias reference | 40.8 ns | 46.8 ns | 37.0 ns |
| control delay, drawn front end and bias reference | 54.3 ns | 59.7 ns | 48.0 ns |
| rest frequency, schematic DAC and bias reference | 4.29 MHz | 2.76 MHz | 5.74 MHz |
| rest frequency, drawn front end and bias reference | 4.27 MHz | 2.74 MHz | 5.71 MHz |

### Corner crossings

`make crossings` runs the shortest testbench of every block at the crossings of the specification's ranges, outside CI. `doc/crossings.rst` has the results, and the design review table (`doc/design_review.rst`, items C1 to C4) the repairs. The VCO pair's transconductor no longer drops into triode at ff, 105 C and 1.08 V (loop gain 0.962, noise 37.2 uVrms there), the sampler decides every 1 mV input with the right sign from 0.2 to 0.75 vdd, and the DAC switch stays under 0.1% of the element. The loop gain still leaves its budget with the passives' corners against the transistors' (0.839 and 1.190), and the rest frequency at ss, -40 C, 1.32 V and at ff, 105 C, 1.08 V (2.66 and 6.07 MHz). These are open in `signoff/pending`.

## Tools

The project needs these tools on the machine, as found on the chip image it is developed on:

| Tool | Used for |
|---|---|
| `signoff` | the sign-off of every row of the specification; only `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE and d_cosim | every simulation, and the logic in co-simulation |
| Icarus Verilog 13 | the logic testbench and the co-simulated logic image |
| xschem | netlists of the leaf cells |
| Magic, Netgen and KLayout | the layouts, and the DRC, LVS and extraction that `signoff` runs |
| Tcl 8.6 with tcllib | benches, measures, tests and the datasheet generator |
| ImageMagick with fontconfig and the DejaVu fonts | the datasheet's plots |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD, Yosys and KLayout | the flow of adc_logic (`make flow`, the flow testbench) |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv MOS, rppd and cap_cmim devices, their models and Magic device generators |

`.ci/run` installs the Debian packages it needs (make, tcl, tcllib, imagemagick, fontconfig, fonts-dejavu-core) and stops if one of the tools above is missing. It builds everything, runs `make test`, signs off every configuration side by side, prints the wall time of the sign-off, the busy time of the cores during it (its processor time) and the sum of the analysis time of every simulation in it (`benches/lib/cpu_report.tcl`), and builds the datasheet from those runs.

### Sign-off cost

`signoff run` starts every bench at every corner and sample at once. Every ngspice run of the command benches therefore takes one of as many simulation slots as the machine has cores, a lock on a file in `$TMPDIR/huivcoadc_slots` that the kernel releases when the run ends in any way, and waits for one while all are taken. The whole-converter runs ask for a slot every second and the block decks every three seconds, so the long runs start first. The waiting counts against a bench's time limit, so each limit is at least twice the bench's wall time in the recorded run. Every bench prints the analysis time of its simulations (`cpu_s`, and `cpu_s_*` for each run of a command bench).

`bash .ci/run` in a fresh clone of commit 113162a, with an empty HOME and nothing else running on the 8-core machine, exited 0 after 37 minutes (07:19:32 to 07:56:11). All four configurations ended in SIGNOFF PASS. The four sign-offs side by side took 2169 s of wall time, and the cores were busy for 16417 s during them (4.56 CPU-hours, from the kernel's counters, which `.ci/run` prints). ngspice's analysis time is wall-clock time, which also counts a simulation's wait for a core while more simulations than cores run (note "Sign-off: time limits met under load"), so the 278 simulations summed 19520 s of it: the 15 DC levels and their model extractions 8570 s, the 4 ramp segments 2400 s, model_sndr 3829 s, bias_startup 1368 s in the converter's configuration and 1475 s in the bias reference's, model_kvco 757 s in the converter's configuration and 652 s in the VCO pair's, the planted faults 178 s and the rest under 200 s. The longest simulation took 784 s (a ramp segment). The longest wall times of a bench at one corner were 1762 s (model_kvco of the VCO pair, mostly waiting for slots, limit 60 minutes), 1661 s (top_ramp), 1592 s (top_dc), 1350 s (model_kvco), 1177 s (model_sndr) and 564 s (bias_startup of the bias reference), each at most half its limit. The processor time is below the 6 CPU-hours of the reviewed plan but above its aim of 4, and the CI above the 30 minutes that the specification aims at, so both stay in `signoff/pending` (ci-time). Every row figure of the converter equals the one of the CI run of 135b7fb, whose sums of analysis time were 15331 s for 251 simulations; the figures in the tables above come from these runs.

`bash .ci/run` in a fresh clone of commit 50e16a4, which adds a substrate tie column to the bias reference's layout and changes nothing else, under the same conditions, exited 0 after 41 minutes (06:23 to 07:04). All four configurations ended in SIGNOFF PASS, and the datasheet it built differs from the one of the run of 113162a only in the drawn bias reference's startup (1.614, 1.387 and 1.195 us against 1.618, 1.385 and 1.195 us). The sign-off took 2451 s of wall time, the cores were busy for 18609 s during it (5.17 CPU-hours), and its 278 simulations summed 22253 s of analysis time, the longest 925 s (a ramp segment). The datasheet in `doc/datasheet` was built by this run.

## Getting started

Run the whole converter on a full-scale ramp at the typical corner, the main job of the project:

```
make ramp
```

Run the tests (measurement code, the logic testbench and the model's tuning law):

```
make test
```

Both commands build what they need from source first: the netlists of the leaf cells from their xschem schematics, the layouts and the co-simulated logic image. The ramp runs as four segments side by side and prints `inl_lsb` and the sixteen-sample means. Other targets:

| Target | What it runs |
|---|---|
| `make dc` | the five DC levels of one corner side by side (`CORNER=ss_1p08V_m40C` picks another) |
| `make blocks` | the block testbenches at one corner |
| `make layout` | every cell layout in `layout/`, into `build/layout/CELL.gds` |
| `make crossings` | every block testbench at the corner crossings |
| `make offset-mismatch` | the zero level at five mismatch samples |
| `make noise-contributors` | the front-end noise by device, on the schematic of the VCO pair |
| `make datasheet` | `doc/datasheet/datasheet.md` and its plots from the last `signoff run` of the four configurations in `build/signoff`, running them first where the build has none |
| `make flow` | adc_logic through the OpenROAD flow into `build/flow` (`FLOW_CORES=2` threads), and its power at the typical corner |

## Design

| Block | Kind | Ports | Function |
|---|---|---|---|
| rin_pair | xschem | inp inn ctrl_p ctrl_n vss | two matched rppd input resistors of 19.7 kOhm |
| dac_cell | xschem | vref vss sel out | two inverters on vref and ground driving one rppd element of 27 Rin, at vref while sel is high |
| dac | SPICE | vref vss sel_p[14:0] sel_n[14:0] ctrl_p ctrl_n | 15 dac_cell a side, each its own instance |
| frontend | xschem, drawn in Magic | vref vss inp inn ctrl_p ctrl_n sel_p[14:0] sel_n[14:0] | the input resistors as three parallel rppd units (19.7 kOhm) and 15 DAC elements a side as nine series units (531.7 kOhm, 27 Rin), each driven to vref or ground by two inverters on vref, at vref while its select is high; signed off in its own configuration, and not yet in adc_core, which still uses rin_pair and the dac level |
| bias_ref | xschem, drawn in Magic | vdd vss ibias | weak-inversion self-biased reference with start-up, 2 uA out; signed off drawn in its own configuration, from its schematic in the converter's |
| vco_pair | xschem, drawn in Magic | vdd vss ibias ctrl_p ctrl_n ph_p[10:0] ph_n[10:0] tap_p tap_n | degenerated NMOS transconductor, starving-line mirrors, two 11-stage current-starved rings with 100 fF on every node, tap buffers |
| sampler | xschem | vdd vss clk inp inn q | sense-amplifier flip-flop on two adjacent ring nodes |
| clk_buf | xschem | vdd vss clk_in clk | clock buffer to 22 samplers and the logic |
| adc_core | SPICE | vdd vss vref inp inn clk_in sel_p[14:0] sel_n[14:0] ph_q_p[10:0] ph_q_n[10:0] tap_p tap_n clk | every analog block, with estimated loads on the wires between them |
| adc_logic | SystemVerilog | clk rst_n tap_p tap_n ph_p[10:0] ph_n[10:0] sel_p[14:0] sel_n[14:0] code[8:0] ovr | Gray tap counters, phase decoder, difference code, DAC drive, recombination |

The ring phase is 22 times the count of a 5-bit Gray counter on the buffered tap plus the state decoded from the 11 samplers, modulo 704. The difference of the two ring phases is taken in ±352, saturated to 8 bits and split into the coarse code c (4 MSBs) and the remainder l. The P side of the DAC has 7 − c elements at vref and the N side 8 + c, and the output is y = v − l[n−1] + 8. While v is saturated the excess phase is discarded, so the loop relocks within a few samples after an over-range input. The sampling domain leaves reset once both ring counters run, or four clock cycles after reset at the latest, because a full-scale input can stop one ring while the DAC still holds its reset code. Full scale (±0.4 V) maps to y = ±96.

Where a document is cited, it is by title and section. The coarse-fine split and the pivotal counter follow "VCO-based ADC with a simplified DAC for non-linearity correction" (Electronics Letters, 2018), sections "Proposed architecture" and "Practical implementation example".

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cell schematics, the sources of every leaf cell |
| `spice/` | the SPICE levels above the leaf cells (dac, adc_core) |
| `layout/` | the Magic scripts of the drawn blocks, their shared paint helpers and the script of the pictures |
| `rtl/` | adc_logic in SystemVerilog |
| `model/` | the real-number model of the loop, its testbenches and the design-target parameters |
| `flow/` | the OpenROAD flow's configuration and constraints of adc_logic, and the testbench of its power run |
| `benches/` | ngspice testbenches, the whole-converter scripts and their measures, and the configurations of the crossings and of the schematic-only testbenches |
| `tests/` | tests of the measures, the logic testbench, the tests of the model's tuning law with their input files (`tests/cases/`), and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | the datasheet and its generator, the model's description, the design review table, the crossings and mismatch results, the layout pictures and notes on design failures |

## Open items

Every row of the specification that is not met yet, and every part that is not built yet, is listed with its reason in `signoff/pending`, which CI prints.
