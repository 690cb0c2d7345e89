gerstrip supply current, one channel
.include cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 2.75u

* trim code 8 through 1k pin drivers
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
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
.endc
.end
