sampler decision, kick, hold and current at six common modes on loaded ring-node models

.param step=1m preset=100m

* supply
vsupply vdd 0 pwl(0 0 100n {vdd})
vdut vdd vdd_dut 0
vhalf half_vdd 0 {vdd/2}

* clock through 1 kOhm with 1 ns edges
* Each 1 ns edge is written as five segments, whose corners are breakpoints
* that keep the time step short while the buffer and samplers switch. A
* Newton failure on a long step there is fatal with the kit's OSDI devices.
* The high level carries more corners through the samplers' decision window
* for the same reason. The waveform repeats every 500 ns from 200 ns on.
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

* ring-node model, each node 100 fF held through 100 kOhm rppd
* Each common mode gets a 100 mV decision, a 1 mV one of the opposite sign, then the same pair
* mirrored, so every 1 mV cycle follows a large opposite decision at the same common mode.
vinp source_p 0 pwl(0n {0.5*vdd-preset/2} 550n {0.5*vdd-preset/2} 551n {0.5*vdd+preset/2}
+ 1050n {0.5*vdd+preset/2} 1051n {0.5*vdd-step/2} 1550n {0.5*vdd-step/2}
+ 1551n {0.5*vdd-preset/2} 2050n {0.5*vdd-preset/2} 2051n {0.5*vdd+step/2}
+ 2550n {0.5*vdd+step/2} 2551n {0.35*vdd+preset/2} 3050n {0.35*vdd+preset/2}
+ 3051n {0.35*vdd-step/2} 3550n {0.35*vdd-step/2} 3551n {0.35*vdd-preset/2}
+ 4050n {0.35*vdd-preset/2} 4051n {0.35*vdd+step/2} 4550n {0.35*vdd+step/2}
+ 4551n {0.65*vdd+preset/2} 5050n {0.65*vdd+preset/2} 5051n {0.65*vdd-step/2}
+ 5550n {0.65*vdd-step/2} 5551n {0.65*vdd-preset/2} 6050n {0.65*vdd-preset/2}
+ 6051n {0.65*vdd+step/2} 6550n {0.65*vdd+step/2} 6551n {0.25*vdd+preset/2}
+ 7050n {0.25*vdd+preset/2} 7051n {0.25*vdd-step/2} 7550n {0.25*vdd-step/2}
+ 7551n {0.25*vdd-preset/2} 8050n {0.25*vdd-preset/2} 8051n {0.25*vdd+step/2}
+ 8550n {0.25*vdd+step/2} 8551n {0.75*vdd+preset/2} 9050n {0.75*vdd+preset/2}
+ 9051n {0.75*vdd-step/2} 9550n {0.75*vdd-step/2} 9551n {0.75*vdd-preset/2}
+ 10050n {0.75*vdd-preset/2} 10051n {0.75*vdd+step/2} 10550n {0.75*vdd+step/2}
+ 10551n {0.2*vdd+preset/2} 11050n {0.2*vdd+preset/2} 11051n {0.2*vdd-step/2}
+ 11550n {0.2*vdd-step/2} 11551n {0.2*vdd-preset/2} 12050n {0.2*vdd-preset/2}
+ 12051n {0.2*vdd+step/2} 12550n {0.2*vdd+step/2})
vinn source_n 0 pwl(0n {0.5*vdd+preset/2} 550n {0.5*vdd+preset/2} 551n {0.5*vdd-preset/2}
+ 1050n {0.5*vdd-preset/2} 1051n {0.5*vdd+step/2} 1550n {0.5*vdd+step/2}
+ 1551n {0.5*vdd+preset/2} 2050n {0.5*vdd+preset/2} 2051n {0.5*vdd-step/2}
+ 2550n {0.5*vdd-step/2} 2551n {0.35*vdd-preset/2} 3050n {0.35*vdd-preset/2}
+ 3051n {0.35*vdd+step/2} 3550n {0.35*vdd+step/2} 3551n {0.35*vdd+preset/2}
+ 4050n {0.35*vdd+preset/2} 4051n {0.35*vdd-step/2} 4550n {0.35*vdd-step/2}
+ 4551n {0.65*vdd-preset/2} 5050n {0.65*vdd-preset/2} 5051n {0.65*vdd+step/2}
+ 5550n {0.65*vdd+step/2} 5551n {0.65*vdd+preset/2} 6050n {0.65*vdd+preset/2}
+ 6051n {0.65*vdd-step/2} 6550n {0.65*vdd-step/2} 6551n {0.25*vdd-preset/2}
+ 7050n {0.25*vdd-preset/2} 7051n {0.25*vdd+step/2} 7550n {0.25*vdd+step/2}
+ 7551n {0.25*vdd+preset/2} 8050n {0.25*vdd+preset/2} 8051n {0.25*vdd-step/2}
+ 8550n {0.25*vdd-step/2} 8551n {0.75*vdd-preset/2} 9050n {0.75*vdd-preset/2}
+ 9051n {0.75*vdd+step/2} 9550n {0.75*vdd+step/2} 9551n {0.75*vdd+preset/2}
+ 10050n {0.75*vdd+preset/2} 10051n {0.75*vdd-step/2} 10550n {0.75*vdd-step/2}
+ 10551n {0.2*vdd-preset/2} 11050n {0.2*vdd-preset/2} 11051n {0.2*vdd+step/2}
+ 11550n {0.2*vdd+step/2} 11551n {0.2*vdd+preset/2} 12050n {0.2*vdd+preset/2}
+ 12051n {0.2*vdd-step/2} 12550n {0.2*vdd-step/2})
xrp source_p inp 0 rppd w=0.5u l=192u m=1 b=0
xrn source_n inn 0 rppd w=0.5u l=192u m=1 b=0
xcp inp 0 cap_cmim w=8u l=8u m=1
xcn inn 0 cap_cmim w=8u l=8u m=1

* sampler under test and its logic input
xdut vdd_dut 0 clk inp inn q sampler
xq q 0 cap_cmim w=1.8u l=1.8u m=1

* the other 21 samplers on the clock
vother_p other_p 0 {0.6*vdd}
vother_n other_n 0 {0.4*vdd}
xs1 vdd 0 clk other_p other_n other_q1 sampler
xs2 vdd 0 clk other_p other_n other_q2 sampler
xs3 vdd 0 clk other_p other_n other_q3 sampler
xs4 vdd 0 clk other_p other_n other_q4 sampler
xs5 vdd 0 clk other_p other_n other_q5 sampler
xs6 vdd 0 clk other_p other_n other_q6 sampler
xs7 vdd 0 clk other_p other_n other_q7 sampler
xs8 vdd 0 clk other_p other_n other_q8 sampler
xs9 vdd 0 clk other_p other_n other_q9 sampler
xs10 vdd 0 clk other_p other_n other_q10 sampler
xs11 vdd 0 clk other_p other_n other_q11 sampler
xs12 vdd 0 clk other_p other_n other_q12 sampler
xs13 vdd 0 clk other_p other_n other_q13 sampler
xs14 vdd 0 clk other_p other_n other_q14 sampler
xs15 vdd 0 clk other_p other_n other_q15 sampler
xs16 vdd 0 clk other_p other_n other_q16 sampler
xs17 vdd 0 clk other_p other_n other_q17 sampler
xs18 vdd 0 clk other_p other_n other_q18 sampler
xs19 vdd 0 clk other_p other_n other_q19 sampler
xs20 vdd 0 clk other_p other_n other_q20 sampler
xs21 vdd 0 clk other_p other_n other_q21 sampler

.control
set num_threads=1
save clk q inp inn half_vdd i(vdut)
tran 0.05n 12700n 0 1n

* list the 1 mV cycles with their expected q and common mode
compose test_cycle values 2 4 6 8 10 12 14 16 18 20 22 24
compose test_high values 0 1 0 1 0 1 0 1 0 1 0 1
compose test_cm values 0.5 0.5 0.35 0.35 0.65 0.65 0.25 0.25 0.75 0.75 0.2 0.2
let half = v(half_vdd)[0]
let ntest = length(test_cycle)
let decision = vector(ntest) * 0 + 1e-6
let kick = vector(ntest) * 0
let wrong = 0

* measure each 1 mV cycle
let i = 0
while i < ntest
  let edge = 200e-9 + 500e-9 * test_cycle[i]
  let start = edge - 5e-9
  let read = edge + 250e-9
  let settled = edge + 55e-9
  let last = edge + 495e-9
  let q_before = -1
  let q_read = -1
  let q_low = -1
  let q_high = -1
  let delay = -1
  meas tran q_before find v(q) at=$&start
  meas tran q_read find v(q) at=$&read
  meas tran q_low min v(q) from=$&settled to=$&last
  meas tran q_high max v(q) from=$&settled to=$&last
  meas tran delay trig v(clk) val=$&half rise=1 td=$&start targ v(q) val=$&half cross=1 td=$&start
  let wanted = test_high[i]
  let was_right = (q_before gt half) ne wanted
  let is_right = (q_read gt half) eq wanted
  let held = ((wanted eq 1) & (q_low gt half)) | ((wanted eq 0) & (q_high lt half))
  if was_right & is_right & held & (delay gt 0) & (delay lt 50e-9)
    let decision[i] = delay
  else
    let wrong = wrong + 1
  end

  * kick at the rising and the falling clock edge
  let kick_max = 0
  foreach node inp inn
    foreach offset 0 250e-9
      let t0 = edge + $offset - 2e-9
      let t1 = edge + $offset + 40e-9
      let v0 = -1
      let vmax = -1
      let vmin = -1
      meas tran v0 find v($node) at=$&t0
      meas tran vmax max v($node) from=$&t0 to=$&t1
      meas tran vmin min v($node) from=$&t0 to=$&t1
      let kick_max = max(kick_max, max(vmax - v0, v0 - vmin))
    end
  end
  let kick[i] = kick_max
  let cycle = test_cycle[i]
  let cm = test_cm[i]
  echo "cycle $&cycle at $&cm vdd: q $&q_before -> $&q_read, held $&q_low to $&q_high, delay $&delay s, kick $&kick_max V"
  let i = i + 1
end

* report each common mode, both signs
let j = 0
while j < ntest
  let cm_percent = 100 * test_cm[j]
  let slowest_ns = 1e9 * max(decision[j], decision[j + 1])
  let kick_cm_mv = 1000 * max(kick[j], kick[j + 1])
  echo "decision_cm{$&cm_percent}_ns = $&slowest_ns"
  echo "kick_cm{$&cm_percent}_mv = $&kick_cm_mv"
  let j = j + 2
end

* An unresolved, wrong or unheld cycle keeps 1000 ns, so decision_ns fails.
let decision_ns = 1e9 * vecmax(decision)
echo "wrong_cycles = $&wrong"
echo "decision_ns = $&decision_ns"
let kick_mv = 1000 * vecmax(kick)
echo "kick_mv = $&kick_mv"

* current of one sampler over the 24 measured periods, and of all 22
meas tran dut_current avg i(vdut) from=450n to=12450n
let sampler_iavg_ua = 1e6 * dut_current
let samplers_iavg_ua = 22 * sampler_iavg_ua
echo "sampler_iavg_ua = $&sampler_iavg_ua"
echo "samplers_iavg_ua = $&samplers_iavg_ua"
rusage all
.endc

.end
