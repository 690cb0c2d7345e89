gerstrip crosstalk, three abutted channels extracted whole
.include cells/gerstrip_array3.spice

* supply and references
Vdd vdd 0 {vdd}
Iref_0 vdd iref_0 10u
Iref_1 vdd iref_1 10u
Iref_2 vdd iref_2 10u
Ithr_0 vdd ithr_0 2.75u
Ithr_1 vdd ithr_1 2.75u
Ithr_2 vdd ithr_2 2.75u

* trim code 8 through 1k pin drivers, one set for each channel
Vhigh high 0 {vdd}
Rt3_0 high trim3_0 1k
Rt2_0 trim2_0 0 1k
Rt1_0 trim1_0 0 1k
Rt0_0 trim0_0 0 1k
Rt3_1 high trim3_1 1k
Rt2_1 trim2_1 0 1k
Rt1_1 trim1_1 0 1k
Rt0_1 trim0_1 0 1k
Rt3_2 high trim3_2 1k
Rt2_2 trim2_2 0 1k
Rt1_2 trim1_2 0 1k
Rt0_2 trim0_2 0 1k

* calibration inputs idle
Rcal_0 cal_0 0 50
Rcal_1 cal_1 0 50
Rcal_2 cal_2 0 50

* sensor: 4 pF to backplane, 7 pF between strips, outer 7 pF to ground
Cb_0 in_0 0 4p
Cb_1 in_1 0 4p
Cb_2 in_2 0 4p
Cis_01 in_0 in_1 7p
Cis_12 in_1 in_2 7p
Cis_0o in_0 0 7p
Cis_2o in_2 0 7p

* hit on the middle strip: 2 fC in 1 ns with 0.25 ns edges
Ihit 0 nhit pwl(0 0 50n 0 50.25n 2.6667u 50.75n 2.6667u 51n 0)
Vsense nhit in_1 0

Xarr
+ in_0 cal_0 out_0 trim3_0 trim2_0 trim1_0 trim0_0 iref_0 ithr_0
+ in_1 cal_1 out_1 trim3_1 trim2_1 trim1_1 trim0_1 iref_1 ithr_1
+ in_2 cal_2 out_2 trim3_2 trim2_2 trim1_2 trim0_2 iref_2 ithr_2
+ vdd 0 gerstrip_array3

* readout load
* A slice's hit flop clock pin (about 2 fF) and 100 um of route to the slice row stand for 20 fF.
Cl_0 out_0 0 20f
Cl_1 out_1 0 20f
Cl_2 out_2 0 20f

.control
set num_threads=1
save i(Vsense) v(xarr.xc1.sh2) v(xarr.xc0.sh2) v(xarr.xc2.sh2) v(out_1) v(out_0) v(out_2)
tran 50p 250n
let iin = i(Vsense)
set wr_singlescale
set wr_vecnames
wrdata xtalk.dat iin v(xarr.xc1.sh2) v(xarr.xc0.sh2) v(xarr.xc2.sh2) v(out_1) v(out_0) v(out_2)
.endc
.end
