* Sampler input-referred offset

.param cm=0.2 centre=0 step=8m levels=60

* supply
vsupply vdd 0 pwl(0 0 100n {vdd})

* clock through 1 kOhm with 1 ns edges, rising at 200n + m * 500n
* The edges are written as segments and the high level carries a corner
* every 0.4 ns through the decision window, so the time step stays short
* while the sampler switches. With a single pulse edge a run stopped with
* a time step too small at a clock edge.
vclock clock_source 0 pwl(
+ 0 0  200n 0  200.2n {0.2*vdd}  200.4n {0.4*vdd}  200.6n {0.6*vdd}  200.8n {0.8*vdd}
+ 201n {vdd}  201.4n {vdd}  201.8n {vdd}  202.2n {vdd}  202.6n {vdd}  203.0n {vdd}
+ 203.4n {vdd}  203.8n {vdd}  204.2n {vdd}  204.6n {vdd}  205.0n {vdd}  205.4n {vdd}
+ 205.8n {vdd}  206.2n {vdd}  206.6n {vdd}  207.0n {vdd}  207.4n {vdd}  207.8n {vdd}
+ 208.2n {vdd}  208.6n {vdd}  209.0n {vdd}  209.4n {vdd}  209.8n {vdd}  210.2n {vdd}
+ 210.6n {vdd}  211.0n {vdd}  211.4n {vdd}  211.8n {vdd}  212.2n {vdd}  212.6n {vdd}
+ 213.0n {vdd}  213.4n {vdd}  213.8n {vdd}  214.2n {vdd}  214.6n {vdd}  215.0n {vdd}
+ 215.4n {vdd}  215.8n {vdd}  216.2n {vdd}  216.6n {vdd}  217.0n {vdd}  450n {vdd}
+ 450.2n {0.8*vdd}  450.4n {0.6*vdd}  450.6n {0.4*vdd}  450.8n {0.2*vdd}  451n 0  700n 0
+ ) r=200n
rclock clock_source clk_in 1k
xbuffer vdd 0 clk_in clk clk_buf
xwire clk 0 cap_cmim w=8u l=8u m=1

* The other 21 samplers are replaced by a capacitor that gives the same clock
* edge (74 ps against 73 ps rising), which cuts the run time by an order.
xload clk 0 cap_cmim w=4.5u l=4.5u m=1

* The difference steps up by step once a cycle for levels cycles and then back
* down, centred on centre. Each level is set 125 ns before its clock edge, in
* the middle of the low phase, so the ring-node model settles for 12 time
* constants.
bdifference difference 0 v = {centre} + {step} * ({levels} / 2 - abs(floor((time - 75e-9) / 500e-9) - {levels}))
bsource_p source_p 0 v = {cm * vdd} + v(difference) / 2
bsource_n source_n 0 v = {cm * vdd} - v(difference) / 2

* ring-node model, each node 100 fF held through 100 kOhm rppd
xrp source_p inp 0 rppd w=0.5u l=192u m=1 b=0
xrn source_n inn 0 rppd w=0.5u l=192u m=1 b=0
xcp inp 0 cap_cmim w=8u l=8u m=1
xcn inn 0 cap_cmim w=8u l=8u m=1

* sampler under test and its logic input
xdut vdd 0 clk inp inn q sampler
xq q 0 cap_cmim w=1.8u l=1.8u m=1

.control
set num_threads=1
set misses = 0

* Search each ring crossing, coarse then fine around the coarse result. The
* rings cross at 0.2 vdd on one edge and 0.73 vdd on the other at c = 0.
foreach cm 0.2 0.73
  set centre_value = 0
  foreach stage 1 2
    if $stage = 1
      set step_value = 8e-3
      set levels_value = 60
    else
      set step_value = 0.5e-3
      set levels_value = 32
    end
    alterparam cm = $cm
    alterparam centre = $centre_value
    alterparam step = $step_value
    alterparam levels = $levels_value
    reset
    save q difference vdd
    let decisions = 2 * $levels_value + 1
    let stop = 200e-9 + 500e-9 * (decisions - 1) + 250e-9
    tran 0.05n $&stop 0 2n
    rusage all

    * read the difference and q of every decision
    let level = vector(decisions) * 0
    let q_high = vector(decisions) * 0
    meas tran supply find v(vdd) at=150e-9
    let half = supply / 2
    let m = 0
    while m < decisions
      let before = 200e-9 + 500e-9 * m - 2e-9
      let read = 200e-9 + 500e-9 * m + 200e-9
      meas tran level_now find v(difference) at=$&before
      meas tran q_now find v(q) at=$&read
      let level[m] = level_now
      let q_high[m] = q_now gt half
      let m = m + 1
    end

    * Count the low decisions on the way up and the high ones on the way down.
    * Near the threshold q can toggle once or twice from the previous decisions,
    * and the count places each threshold at the mean of its toggles.
    let top = $levels_value
    let bottom = level[0]
    let step_now = (level[top] - bottom) / top
    let lows_up = (top + 1) * (1 - mean(q_high[0,top]))
    let last = 2 * top
    let highs_down = (top + 1) * mean(q_high[top,last])
    let flips = 0
    let m = 1
    while m < decisions
      if q_high[m] ne q_high[m - 1]
        let flips = flips + 1
      end
      let m = m + 1
    end
    if (lows_up lt 1) | (lows_up gt top) | (highs_down lt 1) | (highs_down gt top)
      let misses_now = $misses + 1
      set misses = "$&misses_now"
      echo "cm $cm stage $stage: threshold outside the search, $&lows_up low up, $&highs_down high down"
    else
      let up_level = bottom + step_now * (lows_up - 0.5)
      let down_level = bottom + step_now * (top + 0.5 - highs_down)
      let estimate = (up_level + down_level) / 2
      let hysteresis = up_level - down_level
      let extra_flips = flips - 2
      set centre_value = "$&estimate"
      echo "cm $cm stage $stage: up at $&up_level V, down at $&down_level V, $&flips flips"
      if $stage = 2
        let cm_percent = 100 * $cm
        let offset_mv = 1000 * estimate
        let hysteresis_mv = 1000 * hysteresis
        echo "offset_cm{$&cm_percent}_mv = $&offset_mv"
        echo "hysteresis_cm{$&cm_percent}_mv = $&hysteresis_mv"
        echo "extra_flips_cm{$&cm_percent} = $&extra_flips"
      end
    end
    destroy all
  end
end

echo "search_misses = $misses"
.endc

.end
