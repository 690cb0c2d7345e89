gerstrip whole-channel sequence
.include cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ithr vdd ithr 2.75u

* trim code 8, then 15 from 1.1 us, then 0 from 1.45 us, through 1k pin drivers
Vt3 d3 0 pwl(0 {vdd} 1450n {vdd} 1451n 0)
Vt2 d2 0 pwl(0 0 1100n 0 1101n {vdd} 1450n {vdd} 1451n 0)
Vt1 d1 0 pwl(0 0 1100n 0 1101n {vdd} 1450n {vdd} 1451n 0)
Vt0 d0 0 pwl(0 0 1100n 0 1101n {vdd} 1450n {vdd} 1451n 0)
Rt3 d3 t3 1k
Rt2 d2 t2 1k
Rt1 d1 t1 1k
Rt0 d0 t0 1k

* calibration: 40 mV step up at 600 ns (4 fC into 100 fF), down at 850 ns, 1 ns edges, 50 ohm
Vcal dcal 0 pwl(0 0 600n 0 601n 40m 850n 40m 851n 0)
Rcal dcal cal 50

* sensor, neighbours at AC ground; hits of 2, 0.5, 2, 0.3 and 1.5 fC, 1 ns with 0.25 ns edges
Cdet in 0 18p
Ihit 0 in pwl(0 0
+ 100n 0 100.25n 2.6667u 100.75n 2.6667u 101n 0
+ 350n 0 350.25n 0.6667u 350.75n 0.6667u 351n 0
+ 1200n 0 1200.25n 2.6667u 1200.75n 2.6667u 1201n 0
+ 1550n 0 1550.25n 0.4u 1550.75n 0.4u 1551n 0
+ 1800n 0 1800.25n 2u 1800.75n 2u 1801n 0)

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel_wired
Cl out 0 20f


.control
set num_threads=1
save v(out)
tran 100p 2100n
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(out)
.endc
.end
