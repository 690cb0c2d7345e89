gerstrip crosstalk, three strips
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
Cb_h in_h 0 4p
Cb_l in_l 0 4p
Cb_r in_r 0 4p
Cis_hl in_h in_l 7p
Cis_hr in_h in_r 7p
Cis_lo in_l 0 7p
Cis_ro in_r 0 7p

* hit: 2 fC in 1 ns with 0.25 ns edges
Ihit 0 nhit pwl(0 0 50n 0 50.25n 2.6667u 50.75n 2.6667u 51n 0)
Vsense nhit in_h 0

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
save i(Vsense) v(xh.sh2) v(xl.sh2) v(xr.sh2) v(out_h) v(out_l) v(out_r)
tran 50p 250n
let iin = i(Vsense)
set wr_singlescale
set wr_vecnames
wrdata xtalk.dat iin v(xh.sh2) v(xl.sh2) v(xr.sh2) v(out_h) v(out_l) v(out_r)
.endc
.end
