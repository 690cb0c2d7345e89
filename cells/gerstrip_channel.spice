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

Xwire in pre sh1 sh2 hold vbl ith vth out trim3 trim2 trim1 trim0 cal iref ithr vbp vpi vcas vbn vbnt
+ vss gerstrip_wireloads

.ends gerstrip_channel_wired

* wiring between the blocks
* Each net's capacitance in the extracted macro less that of the blocks' own extraction, from
* tools/wireloads.py on the netlists of signoff run signoff/gerstrip_channel.toml; couplings to
* other nets are lumped to vss. in carries the calibration line's 510 um between its shields.
.subckt gerstrip_wireloads in pre sh1 sh2 hold vbl ith vth out trim3 trim2 trim1 trim0 cal iref ithr
+ vbp vpi vcas vbn vbnt vss
Cw_in in vss 100.0f
Cw_pre pre vss 0.7f
Cw_sh1 sh1 vss 30.3f
Cw_sh2 sh2 vss 22.5f
Cw_hold hold vss 1.0f
Cw_vbl vbl vss 59.2f
Cw_ith ith vss 12.7f
Cw_vth vth vss 13.9f
Cw_out out vss 34.8f
Cw_trim3 trim3 vss 27.6f
Cw_trim2 trim2 vss 27.8f
Cw_trim1 trim1 vss 27.8f
Cw_trim0 trim0 vss 21.5f
Cw_cal cal vss 0.7f
Cw_iref iref vss 0.7f
Cw_ithr ithr vss 0.7f
Cw_vbp vbp vss 88.7f
Cw_vpi vpi vss 88.8f
Cw_vcas vcas vss 89.0f
Cw_vbn vbn vss 86.5f
Cw_vbnt vbnt vss 6.6f
.ends gerstrip_wireloads
