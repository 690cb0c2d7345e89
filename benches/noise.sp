gerstrip equivalent noise charge, .noise estimate
.include cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 2.35u
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rcal cal 0 50

* sensor: 4 pF to backplane and both 7 pF couplings to neighbours at AC ground
Cdet in 0 18p
Ihit 0 in dc 0 ac 1 pwl(0 0 50n 0 50.25n 2.6667u 50.75n 2.6667u 51n 0)

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel
Cl out 0 20f


.control
set num_threads=1

* signal per electron from a 2 fC pulse
tran 50p 150n
meas tran base find v(x1.sh2) at=49n
meas tran bottom min v(x1.sh2) from=50n to=150n
let volts_per_electron = (base - bottom)/12483

* output noise, 1 kHz to 10 GHz, with every device's share
noise v(x1.sh2) Ihit dec 20 1k 10g 1
setplot noise2
let enc_e = onoise_total/tran1.volts_per_electron
echo "enc_e = $&enc_e"
let noise_uv = onoise_total*1e6
echo "# output noise $&noise_uv uV rms"

* keep the summary for the share ranking
print all > noise_summary.txt
.endc
.end
