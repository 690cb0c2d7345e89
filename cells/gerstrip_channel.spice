* gerstrip channel

* drawn macro
.subckt gerstrip_channel in cal out trim3 trim2 trim1 trim0 iref ithr vdd vss

* bias and calibration
Xbias iref ithr cal in ith vbp vpi vcas vbn vbnt vbl vth vdd vss gerstrip_bias

* shaper
Xpre in pre pre vbp vpi vcas vbn vdd vss gerstrip_preamp
Xint1 pre sh1 sh1 hold vbp vpi vcas vbn vdd vss gerstrip_integrator1
Xint2 sh1 sh2 sh2 vbp vpi vcas vbn vdd vss gerstrip_integrator2
Xbl sh2 vbl hold vbp vbn vdd vss gerstrip_baseline

* threshold and discriminator
Xdac trim3 trim2 trim1 trim0 ith vbnt vdd vss gerstrip_trimdac
Xdisc sh2 vth ith out vbp vdd vss gerstrip_discriminator

.ends gerstrip_channel

* channel for the benches, blocks simulated one by one with the wiring between them
* The instances repeat the macro's, so that probes such as x1.sh2 and x1.xpre reach the same nets.
.subckt gerstrip_channel_wired in cal out trim3 trim2 trim1 trim0 iref ithr vdd vss
Xbias iref ithr cal in ith vbp vpi vcas vbn vbnt vbl vth vdd vss gerstrip_bias
Xpre in pre pre vbp vpi vcas vbn vdd vss gerstrip_preamp
Xint1 pre sh1 sh1 hold vbp vpi vcas vbn vdd vss gerstrip_integrator1
Xint2 sh1 sh2 sh2 vbp vpi vcas vbn vdd vss gerstrip_integrator2
Xbl sh2 vbl hold vbp vbn vdd vss gerstrip_baseline
Xdac trim3 trim2 trim1 trim0 ith vbnt vdd vss gerstrip_trimdac
Xdisc sh2 vth ith out vbp vdd vss gerstrip_discriminator

* estimated wire loads of the blocks still schematic
Cw_sh2 sh2 vss 30f
Cw_vbl vbl vss 40f
Cw_ith ith vss 20f
Cw_out out vss 10f

.ends gerstrip_channel_wired
