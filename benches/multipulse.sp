gerstrip pulses per hit with input noise
.include cells/gerstrip_channel.spice

* supply, references and trim code 8 through 1k pin drivers
Vdd vdd 0 {vdd}
Iref_hit vdd iref_hit 10u
Iref_quiet vdd iref_quiet 10u
Ithr_hit vdd ithr_hit 2.75u
Ithr_quiet vdd ithr_quiet 2.75u
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rcal_hit cal_hit 0 50
Rcal_quiet cal_quiet 0 50

* input noise
* A series voltage under each detector capacitance stands for the input device's noise, the input form that
* moves sh2 fastest (zero crossings near 24 MHz against 10 MHz for a current). The control section sets the
* gain of Enoise so that the noise at sh2 equals the .noise total, which also holds the integrators' own noise.
Vrandom random 0 dc 0 trrandom(2 1n 0 1 0)
Enoise source 0 random 0 1
Vprobe source drive dc 0 ac 0

* two channels on the same noise, one with hits and one without
* The channel without hits shows the noise firings, so a pulse that both channels give is not counted against the hit.
* The 50 Ohm source resistors are noiseless, so the .noise total holds the channel's own noise alone.
Rnoise_hit drive bottom_hit 50 noisy=0
Cdet_hit in_hit bottom_hit 18p
Rnoise_quiet drive bottom_quiet 50 noisy=0
Cdet_quiet in_quiet bottom_quiet 18p

* hits of 2 fC and 1.3 fC (the nominal threshold), 1 ns with 0.25 ns edges, one every 300 ns
Ihit 0 in_hit dc 0 ac 1 pwl(0 0
+ 300n 0 300.25n 2.6667u 300.75n 2.6667u 301n 0
+ 600n 0 600.25n 1.7333u 600.75n 1.7333u 601n 0
+ 900n 0 900.25n 2.6667u 900.75n 2.6667u 901n 0
+ 1200n 0 1200.25n 1.7333u 1200.75n 1.7333u 1201n 0
+ 1500n 0 1500.25n 2.6667u 1500.75n 2.6667u 1501n 0
+ 1800n 0 1800.25n 1.7333u 1800.75n 1.7333u 1801n 0
+ 2100n 0 2100.25n 2.6667u 2100.75n 2.6667u 2101n 0
+ 2400n 0 2400.25n 1.7333u 2400.75n 1.7333u 2401n 0)

Xhit in_hit cal_hit out_hit t3 t2 t1 t0 iref_hit ithr_hit vdd 0 gerstrip_channel_wired
Xquiet in_quiet cal_quiet out_quiet t3 t2 t1 t0 iref_quiet ithr_quiet vdd 0 gerstrip_channel_wired
Cl_hit out_hit 0 20f
Cl_quiet out_quiet 0 20f


.control
set num_threads=1

* output noise at sh2, 1 kHz to 10 GHz
noise v(xhit.sh2) Ihit dec 20 1k 10g
setplot noise2
set target = "$&onoise_total"

* transfer from the noise source to sh2
* A value held for 1 ns has the one-sided density 2 sigma^2 ts sinc^2(pi f ts), which sizes sigma.
alter @ihit[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 20 1k 10g
alter @vprobe[acmag] = 0
let f = real(frequency)
let x = PI*f*1n
let held = 2*1n*(sin(x)/x)^2
let power = integ(held*mag(v(xhit.sh2))^2)
let sigma = $target/sqrt(power[length(power)-1])
let sigma_mv = sigma*1000
echo "# source sigma $&sigma_mv mV every 1 ns"

* noisy transient
alter @enoise[gain] = sigma
save v(xquiet.sh2) v(out_hit) v(out_quiet) v(vdd)
tran 0.2n 2700n 0 0.2n

* noise at sh2 without hits
meas tran level avg v(xquiet.sh2) from=100n to=2700n
meas tran total rms v(xquiet.sh2) from=100n to=2700n
let measured_uv = sqrt(total^2 - level^2)*1e6
let target_uv = $target*1e6
echo "# sh2 noise: .noise $&target_uv uV rms, transient $&measured_uv uV rms from 100 to 2700 ns"

* rising edges of both outputs
let half = mean(v(vdd))/2
let last = length(time) - 1
let before = last - 1
let edge_time = time[1,$&last]
let high = v(out_hit) gt half
let rising_hit = high[1,$&last]*(1 - high[0,$&before])
let high = v(out_quiet) gt half
let rising_quiet = high[1,$&last]*(1 - high[0,$&before])
let firings = mean(rising_quiet*(edge_time ge 100n))*length(rising_quiet)
echo "# noise firings without hits, 100 to 2700 ns: $&firings"

* pulses per hit, less the noise firings in the same window
let multi_pulses = 0
let missed = 0
foreach start 300n 900n 1500n 2100n 600n 1200n 1800n 2400n
  let window = (edge_time ge $start)*(edge_time lt ($start + 250n))
  let count = mean(rising_hit*window)*length(window)
  let noise_count = mean(rising_quiet*window)*length(window)
  echo "# hit at $start: $&count pulses, $&noise_count without the hit"
  if count - noise_count > 1
    let multi_pulses = multi_pulses + 1
  end
  if count = 0
    let missed = missed + 1
  end
end
echo "# hits at 300, 900, 1500 and 2100 ns are 2 fC, the others 1.3 fC"
echo "# hits with no pulse: $&missed"
echo "multi_pulses = $&multi_pulses"
.endc
.end
