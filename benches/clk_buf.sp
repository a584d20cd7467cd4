clk_buf edges into 22 samplers and the clock wire

* supply
vsupply vdd 0 pwl(0 0 100n {vdd})
vbuffer vdd vdd_buffer 0
vhalf half_vdd 0 {vdd/2}

* clock pin through 1 kOhm with 1 ns edges
* Each 1 ns edge is written as five segments, whose corners are breakpoints
* that keep the time step short while the buffer and samplers switch. A
* Newton failure on a long step there is fatal with the kit's OSDI devices.
* The waveform repeats every 500 ns from 200 ns on.
vclock clock_source 0 pwl(
+ 0 0  200n 0  200.2n {0.2*vdd}  200.4n {0.4*vdd}  200.6n {0.6*vdd}  200.8n {0.8*vdd}
+ 201n {vdd}  450n {vdd}  450.2n {0.8*vdd}  450.4n {0.6*vdd}  450.6n {0.4*vdd}  450.8n {0.2*vdd}
+ 451n 0  700n 0
+ ) r=200n
rclock clock_source clk_in 1k
xbuffer vdd_buffer 0 clk_in clk clk_buf

* load: clock wire, logic clock input and 22 samplers
xwire clk 0 cap_cmim w=8u l=8u m=1
xlogic clk 0 cap_cmim w=1.8u l=1.8u m=1
vsample_p sample_p 0 {0.6*vdd}
vsample_n sample_n 0 {0.4*vdd}
xs1 vdd 0 clk sample_p sample_n q1 sampler
xs2 vdd 0 clk sample_p sample_n q2 sampler
xs3 vdd 0 clk sample_p sample_n q3 sampler
xs4 vdd 0 clk sample_p sample_n q4 sampler
xs5 vdd 0 clk sample_p sample_n q5 sampler
xs6 vdd 0 clk sample_p sample_n q6 sampler
xs7 vdd 0 clk sample_p sample_n q7 sampler
xs8 vdd 0 clk sample_p sample_n q8 sampler
xs9 vdd 0 clk sample_p sample_n q9 sampler
xs10 vdd 0 clk sample_p sample_n q10 sampler
xs11 vdd 0 clk sample_p sample_n q11 sampler
xs12 vdd 0 clk sample_p sample_n q12 sampler
xs13 vdd 0 clk sample_p sample_n q13 sampler
xs14 vdd 0 clk sample_p sample_n q14 sampler
xs15 vdd 0 clk sample_p sample_n q15 sampler
xs16 vdd 0 clk sample_p sample_n q16 sampler
xs17 vdd 0 clk sample_p sample_n q17 sampler
xs18 vdd 0 clk sample_p sample_n q18 sampler
xs19 vdd 0 clk sample_p sample_n q19 sampler
xs20 vdd 0 clk sample_p sample_n q20 sampler
xs21 vdd 0 clk sample_p sample_n q21 sampler
xs22 vdd 0 clk sample_p sample_n q22 sampler

.control
set num_threads=1
save clk clk_in half_vdd i(vbuffer)
tran 0.05n 1700n 0 1n

let half = v(half_vdd)[0]
let low = 0.1 * 2 * half
let high = 0.9 * 2 * half

* edges of the second and third cycles
meas tran rise_time trig v(clk) val=$&low td=150n rise=2 targ v(clk) val=$&high td=150n rise=2
meas tran fall_time trig v(clk) val=$&high td=150n fall=2 targ v(clk) val=$&low td=150n fall=2
meas tran delay_rise trig v(clk_in) val=$&half rise=2 targ v(clk) val=$&half rise=2
meas tran delay_fall trig v(clk_in) val=$&half fall=2 targ v(clk) val=$&half fall=2
meas tran high_time trig v(clk) val=$&half rise=2 targ v(clk) val=$&half fall=2
meas tran buffer_current avg i(vbuffer) from=700n to=1700n

let clk_rise_ps = 1e12 * rise_time
let clk_fall_ps = 1e12 * fall_time
let clk_delay_ns = 1e9 * max(delay_rise, delay_fall)
let clk_high_ns = 1e9 * high_time
let clk_buf_iavg_ua = 1e6 * buffer_current
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"
echo "clk_delay_ns = $&clk_delay_ns"
echo "clk_high_ns = $&clk_high_ns"
echo "clk_buf_iavg_ua = $&clk_buf_iavg_ua"
rusage all
.endc

.end
