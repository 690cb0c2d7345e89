gerstrip linearity, 0.5 to 8 fC
.include cells/gerstrip_channel.spice
.param charge=2f

* supply and references
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 2.75u
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rcal cal 0 50

* sensor, neighbours at AC ground
Cdet in 0 18p
* 1 ns pulse with 0.25 ns edges carrying the charge
Ihit 0 in pwl(0 0 50n 0 50.25n {charge/0.75n} 50.75n {charge/0.75n} 51n 0)

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel_wired
Cl out 0 20f


.control
set num_threads=1
save v(x1.sh2)
compose charges values 0.5f 1f 2f 4f 8f
let peaks = charges*0
let n = 0
foreach q 0.5f 1f 2f 4f 8f
  alterparam charge = $q
  reset
  tran 50p 150n
  meas tran base find v(x1.sh2) at=49n
  meas tran bottom min v(x1.sh2) from=50n to=150n
  let const.peaks[const.n] = base - bottom
  let const.n = const.n + 1
end
setplot const
* straight line through the origin, least squares
let slope = mean(peaks*charges)/mean(charges*charges)
let deviation = abs(peaks/(slope*charges) - 1)*100
let error_pct = maximum(deviation)
echo "error_pct = $&error_pct"
let gain_mv_per_fc = slope*1e-12
echo "# gain $&gain_mv_per_fc mV/fC"
print peaks deviation
.endc
.end
