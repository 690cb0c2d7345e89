gerstrip equivalent noise charge, .noise estimate, three strips
.include cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {vdd}
Iref_h vdd iref_h 10u
Iref_l vdd iref_l 10u
Iref_r vdd iref_r 10u
Ithr_h vdd ithr_h 2.75u
Ithr_l vdd ithr_l 2.75u
Ithr_r vdd ithr_r 2.75u

* trim code 8 through 1k pin drivers
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k

* calibration inputs idle
Rcal_h cal_h 0 50
Rcal_l cal_l 0 50
Rcal_r cal_r 0 50

* sensor: 4 pF to backplane, 7 pF between strips, outer 7 pF to ground
* Both neighbours are whole channels, so their input noise reaches the hit strip through 7 pF each.
Cb_h in_h 0 4p
Cb_l in_l 0 4p
Cb_r in_r 0 4p
Cis_hl in_h in_l 7p
Cis_hr in_h in_r 7p
Cis_lo in_l 0 7p
Cis_ro in_r 0 7p

* hit: 2 fC in 1 ns with 0.25 ns edges, also the AC source
Ihit 0 in_h dc 0 ac 1 pwl(0 0 50n 0 50.25n 2.6667u 50.75n 2.6667u 51n 0)

* channels
Xh in_h cal_h out_h t3 t2 t1 t0 iref_h ithr_h vdd 0 gerstrip_channel_wired
Xl in_l cal_l out_l t3 t2 t1 t0 iref_l ithr_l vdd 0 gerstrip_channel_wired
Xr in_r cal_r out_r t3 t2 t1 t0 iref_r ithr_r vdd 0 gerstrip_channel_wired

* readout load
Cl_h out_h 0 20f
Cl_l out_l 0 20f
Cl_r out_r 0 20f


.control
set num_threads=1

* signal per electron from a 2 fC pulse on the loaded strip
tran 50p 150n
meas tran base find v(xh.sh2) at=49n
meas tran bottom min v(xh.sh2) from=50n to=150n
let volts_per_electron = (base - bottom)/12483

* output noise, 1 kHz to 10 GHz, with every device's share
noise v(xh.sh2) Ihit dec 20 1k 10g 1
setplot noise2
let enc_e = onoise_total/tran1.volts_per_electron
echo "enc_e = $&enc_e"
let noise_uv = onoise_total*1e6
echo "# output noise $&noise_uv uV rms"

* keep the summary for the share ranking
print all > noise_summary.txt

* signal and threshold at the discriminator's pair, out low before the hit
setplot tran1
meas tran sense_base find v(xh.xdisc.sense) at=49n
meas tran sense_bottom min v(xh.xdisc.sense) from=50n to=150n
meas tran ref_base find v(xh.xdisc.ref) at=49n
let sense_per_electron = (sense_base - sense_bottom)/12483
let threshold_volts = sense_base - ref_base
echo "sense_per_electron = $&sense_per_electron" > decision.txt
echo "threshold_volts = $&threshold_volts" >> decision.txt

* noise that the pair decides on, for Rice's formula
noise v(xh.xdisc.sense, xh.xdisc.ref) Ihit dec 20 1k 10g
setplot noise3
wrdata decision_noise.txt onoise_spectrum
.endc
.end
