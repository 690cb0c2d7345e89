* gerstrip discriminator

.subckt gerstrip_discriminator in vth ith out vbp vdd vss

* threshold current sense
* The sinks on ith (Ithr and the trim DAC) draw from a pfet diode here, not from vth. One copy of their current
* returns to vth and one sets the drop across Rth, so vth carries no net current and stays at the level of vbl.
XMsense ith ith vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ up to 11.2 uA at 4 fC and code 15, pfet_01v8_lvt L 4 gm/ID 8 table point (0.30 uA/um); lvt holds ith above 0.74 V at 1.62 V
XMreturn vth ith vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMsense; L 4 keeps the 0.5 V longer Vds under 2 % of current
XMcopy mirror ith vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half of XMsense, so the nfet mirror runs at half current

* nfet mirror, 1:2 by repeated units
XMdiode1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.23 uA per unit at 1 fC and 1.0 uA at 4 fC, about the nfet_01v8 L 4 gm/ID 10 table point (1.16 uA/um) at the top
XMdiode2 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode4 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode5 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink1 ref mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ units matched to XMdiode1
XMsink2 ref mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink3 ref mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink4 ref mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink5 ref mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink6 ref mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink7 steer mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink8 steer mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink9 steer mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink10 steer mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold resistor
* Four units of XRin in series, 17.7 kOhm, so Ithr alone sets the threshold at code 8: 2.75 uA puts the edge at
* the nominal 1.30 fC of calibration charge and 10.6 uA at about 4.2 fC.
XRth1 vth rth1 vss sky130_fd_pr__res_high_po w=0.69 l=8.46 $ 4.42 kOhm unit
XRth2 rth1 rth2 vss sky130_fd_pr__res_high_po w=0.69 l=8.46 $ matched to XRth1
XRth3 rth2 rth3 vss sky130_fd_pr__res_high_po w=0.69 l=8.46 $ matched to XRth1
XRth4 rth3 ref vss sky130_fd_pr__res_high_po w=0.69 l=8.46 $ matched to XRth1

* hysteresis
* While out is high, four of the ten sink units draw from vth instead of ref. The threshold falls to 60 % of
* itself, so the hysteresis is 40 % of the threshold at every code and Ithr, about one noise sigma at code 8.
XMkeep ref buffer steer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 10 mV drop at the 4.3 uA of a 4 fC threshold and 1.62 V
XMshift vth out steer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMkeep

* tail current
XMtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the 10 uA vbp diode, pfet_01v8 L 1 gm/ID 10 table point (1.15 uA/um)
XMtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
* The pair's gate capacitance hangs from sh2 through XRin, so neither its load nor the kick of the hysteresis step
* reaches the second integrator's loop. XRin is one unit of Rth.
XRin in sense vss sky130_fd_pr__res_high_po w=0.69 l=8.46 $ 4.42 kOhm, matched to XRth1
* The wells are tied to the tail to avoid body effect, because the pair must run at a 0.45 V common mode from 1.62 V.
XMin left sense tail tail sky130_fd_pr__pfet_01v8_lvt w=208 l=0.5 ad=60.32 as=60.32 pd=416.58 ps=416.58 $ 15 uA at the edge, near the pfet_01v8_lvt L 0.5 gm/ID 17 table point (0.09 uA/um); 104 um2 for 1.7 mV sigma offset
XMref right ref tail tail sky130_fd_pr__pfet_01v8_lvt w=208 l=0.5 ad=60.32 as=60.32 pd=416.58 ps=416.58 $ matched to XMin

* load
XMloadl left left vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 0.94 uA per square at balance, near weak inversion, so the drains sit low enough that the pair keeps its Vds at ff, 1.62 V, 105 C; 64 um2 for matching
XMloadr right right vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matched to XMloadl

* second stage
* Half-size copies of the load diodes feed a pfet mirror, so the stage needs no tail and each branch draws at most 15 uA.
XMcopyl stage1 left vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half of XMloadl
XMcopyr stage2 right vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMcopyl
XMmirror1 stage1 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 7.5 uA at the edge, pfet_01v8 L 2 gm/ID 7 table point (1.27 uA/um); larger devices load stage2 and slow the edge
XMmirror2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XMmirror1

* output inverters
* The first inverter trips near 0.5 V, because stage2 rises slowly from ground near the threshold.
XMinv1n buffer stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt and wider than the pfet for the low trip point
XMinv1p buffer stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMinv2n out buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter table row Wn 1 um, 67 ps into 20 fF
XMinv2p out buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 2.2 times the nfet, as in the inverter table

.ends gerstrip_discriminator
