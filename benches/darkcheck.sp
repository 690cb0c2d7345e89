gerstrip noise firings against Rice's formula, one channel with seeded input noise
.include cells/gerstrip_channel.spice

* supply, references and trim code 8 through 1k pin drivers
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 2.75u
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rcal cal 0 50

* input noise
* A series voltage under the detector capacitance stands for the input device's noise. The control section
* scales it from an AC run so that the threshold at the pair's input is a set number of noise sigmas.
Vrandom random 0 dc 0 trrandom(2 0.5n 0 1 0)
Enoise source 0 random 0 1
Vprobe source drive dc 0 ac 1
Rnoise drive bottom 50 noisy=0
Cdet in bottom 18p

* calibration hit of 2 fC at 1 us, for the signal per electron at the pair's input
Ihit 0 in dc 0 pwl(0 0 1000n 0 1000.25n 2.6667u 1000.75n 2.6667u 1001n 0)

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel_wired
Cl out 0 20f




.control
set num_threads=1

* threshold at the pair's input, out low
op
let threshold_volts = v(x1.xdisc.sense) - v(x1.xdisc.ref)
echo "threshold_volts = $&threshold_volts" > darkcheck_scale.txt

* transfer from the noise source to the pair's input and to sh2
* A value held for 0.5 ns has the one-sided density 2 sigma^2 ts sinc^2(pi f ts).
ac dec 40 1k 10g
let f = real(frequency)
let x = PI*f*0.5n
let held = 2*0.5n*(sin(x)/x)^2
let sense_power = held*mag(v(x1.xdisc.sense) - v(x1.xdisc.ref))^2
let sh2_power = held*mag(v(x1.sh2))^2
wrdata darkcheck_transfer.txt sense_power sh2_power
let total = integ(sense_power)

* source scaled so that the threshold at the pair is 2.26 sigma
let source_sigma = op1.threshold_volts/(2.26*sqrt(total[length(total)-1]))
set source_sigma = "$&source_sigma"
echo "source_sigma = $source_sigma" >> darkcheck_scale.txt

* signal of the 2 fC hit at the pair's input, without noise
alter @enoise[gain] = 0
alter @vprobe[acmag] = 0
save v(x1.xdisc.sense) v(out)
tran 0.1n 1.5u
meas tran sense_base find v(x1.xdisc.sense) at=999n
meas tran sense_bottom min v(x1.xdisc.sense) from=1000n to=1100n
echo "sense_2fc = $&sense_base $&sense_bottom" >> darkcheck_scale.txt

* noisy transient, counted from 2 us
alter @enoise[gain] = $source_sigma
save v(x1.xdisc.sense) v(out) v(vdd)
tran 0.25n 102u 0 0.25n

* rising edges of out after the hit has settled
let half = mean(v(vdd))/2
let last = length(time) - 1
let before = last - 1
let edge_time = time[1,$&last]
let high = v(out) gt half
let rising = high[1,$&last]*(1 - high[0,$&before])
let counted = mean(rising*(edge_time ge 2u))*length(rising)
let window_us = (time[last] - 2u)*1e6
echo "firings = $&counted" >> darkcheck_scale.txt
echo "window_us = $&window_us" >> darkcheck_scale.txt
wrdata darkcheck_edges.txt rising
.endc
.end
