gerstrip supply current, one channel
.include cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 2.75u

* trim code 8 through 1k pin drivers; the control section raises it to 15
Vhigh high 0 {vdd}
Rt3 high t3 1k
Et2 d2 0 vdd 0 0
Et1 d1 0 vdd 0 0
Et0 d0 0 vdd 0 0
Rt2 d2 t2 1k
Rt1 d1 t1 1k
Rt0 d0 t0 1k
Rcal cal 0 50

* sensor load, neighbours held at ground
Cdet in 0 18p

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel_wired
Cl out 0 20f


.control
set num_threads=1
save i(Vdd) i(Iref) i(Ithr)
* Take the idle current from a transient, because an operating point that fails falls back to one silently.
tran 100p 400n
meas tran idd_avg avg i(Vdd) from=200n to=400n
* Count the reference currents too, because they come from the same supply in the application.
let idd_ma = (-idd_avg + 10u + 2.75u) * 1000
echo "idd_ma = $&idd_ma"

* the DAC's top code and trim 15 draw the most from the threshold sinks
alter Ithr dc = 10.625u
alter @et2[gain] = 1
alter @et1[gain] = 1
alter @et0[gain] = 1
tran 100p 400n
meas tran idd_top_avg avg i(Vdd) from=200n to=400n
let idd_top_ma = (-idd_top_avg + 10u + 10.625u) * 1000
echo "idd_top_ma = $&idd_top_ma"
.endc
.end
