gerstrip power-up, baseline settling and first hits
.include cells/gerstrip_channel.spice

* supply ramp from 0 in 10 us, references on from the start
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref vdd iref 10u
Ithr vdd ithr 2.75u

* trim code 8 through 1k pin drivers that follow the supply
Rt3 vdd t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rcal cal 0 50

* sensor, neighbours at AC ground; 2 fC hits of 1 ns with 0.25 ns edges at 70, 71.5 and 73 us
Cdet in 0 18p
Ihit 0 in pwl(0 0
+ 70u 0 70.00025u 2.6667u 70.00075u 2.6667u 70.001u 0
+ 71.5u 0 71.50025u 2.6667u 71.50075u 2.6667u 71.501u 0
+ 73u 0 73.00025u 2.6667u 73.00075u 2.6667u 73.001u 0)

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel_wired
Cl out 0 20f

* The default relative tolerance leaves about 0.6 mV of slack on sh2, close to the 1 mV settling band.
.option reltol=1e-4


.control
set num_threads=1
save v(out) v(vdd) v(x1.sh2) v(x1.vbl) v(x1.xbl.td)
* Start from all nodes at zero, as the supply does.
tran 10n 75u uic

* settling: last time after the ramp that sh2 is more than 1 mV from vbl, before the first hit
let error = abs(v(x1.sh2) - v(x1.vbl))
let unsettled = (time gt 10u)*(time lt 70u)*(error gt 1m)
let last_unsettled = vecmax(unsettled*time)
let settle_us = 0
if last_unsettled gt 0
  let settle_us = (last_unsettled - 10u)*1e6
end
echo "settle_us = $&settle_us"
meas tran error_at_hit find error at=69.9u
let error_at_hit_mv = error_at_hit*1000
echo "# sh2 - vbl $&error_at_hit_mv mV before the first hit"

* end of the holder's power-up boost, for the record
let boost_on = (v(x1.xbl.td) gt 0.5*v(vdd))*(time gt 10u)
let boost_end_us = vecmax(boost_on*time)*1e6
echo "# boost held off from $&boost_end_us us"

* rising edges of out through half the supply, counted as rounded sums of 0/1 vectors
let high = v(out) gt 0.5*v(vdd)
let last = length(high) - 1
let before = last - 1
let rising = high[1,$&last]*(1 - high[0,$&before])
let edge_time = time[1,$&last]

* The output is not defined while the supply ramps, so pulses count from the end of the ramp, and
* an output that is still high there counts as one wrong response.
meas tran out_at_ramp_end find v(out) at=10u
let high_at_ramp_end = out_at_ramp_end gt 0.5*v(vdd)[$&last]
let ramp_edges = rising*(edge_time lt 10u)
let ramp_pulses = floor(mean(ramp_edges)*length(ramp_edges) + 0.5)
echo "# $&ramp_pulses pulses during the ramp, not counted"
let after_ramp = rising*(edge_time ge 10u)
let pulses = floor(mean(after_ramp)*length(after_ramp) + 0.5)

* each hit must give exactly one pulse within 500 ns
let startup_errors = high_at_ramp_end
let answered = 0
foreach hit 70u 71.5u 73u
  let window = rising*(edge_time ge $hit)*(edge_time lt $hit + 500n)
  let count = floor(mean(window)*length(window) + 0.5)
  echo "# hit at $hit: $&count pulses"
  let startup_errors = startup_errors + abs(count - 1)
  let answered = answered + count
end
let startup_errors = startup_errors + pulses - answered
echo "startup_errors = $&startup_errors"
.endc
.end
