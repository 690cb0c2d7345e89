gerstrip baseline level across trim code steps
.include cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 2.75u

* trim code 0, then 15 from 1 us, then 0 again from 6 us, 1 ns edges through 1k pin drivers
Vt3 d3 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
Vt2 d2 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
Vt1 d1 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
Vt0 d0 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
Rt3 d3 t3 1k
Rt2 d2 t2 1k
Rt1 d1 t1 1k
Rt0 d0 t0 1k
Rcal cal 0 50

* sensor load, neighbours held at ground
Cdet in 0 18p

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel_wired
Cl out 0 20f

* The default relative tolerance leaves about 0.6 mV of slack on a 0.63 V node, as large as the figure.
.option reltol=1e-5


.control
set num_threads=1
save v(x1.vbl) v(x1.vth) v(x1.ith)
tran 1n 11u

* largest move of vbl from its level before the first step
meas tran vbl_start find v(x1.vbl) at=0.9u
let move = abs(v(x1.vbl) - vbl_start)
let vbl_step_mv = vecmax(move)*1000
echo "vbl_step_mv = $&vbl_step_mv"

* threshold reference at both codes, for the record
meas tran ith_code0 find v(x1.ith) at=0.9u
meas tran ith_code15 find v(x1.ith) at=5.9u
let threshold_step_mv = (ith_code0 - ith_code15)*1000
echo "# ith moves $&threshold_step_mv mV from code 0 to code 15"
.endc
.end
