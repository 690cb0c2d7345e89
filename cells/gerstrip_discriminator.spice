* gerstrip discriminator

.subckt gerstrip_discriminator in vth ith out vbp vbn vdd vss
* Note that vbn is not used inside this cell, because the second stage runs from mirrored load currents.

* threshold resistor
* Current sunk from ith by the bias cell and the trim DAC sets ref below vth, the bias cell's copy of vbl.
XRth vth ith vss sky130_fd_pr__res_high_po w=0.35 l=2.6 $ 3.5 kOhm, 10 uA at code 8 gives 35 mV (1 fC)

* tail current
XMtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the 10 uA vbp diode
XMtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second copy, 20 uA tail

* input pair
* The wells are tied to the tail to avoid body effect, because the pair must run at a 0.45 V common mode from 1.62 V.
XMin left in tail tail sky130_fd_pr__pfet_01v8_lvt w=52 l=0.5 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 26 um2 for about 2.1 mV sigma offset, short L keeps Vsg low
XMref right ith tail tail sky130_fd_pr__pfet_01v8_lvt w=52 l=0.5 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ matched to XMin

* load
XMloadl left left vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for a low level under the pair drains, 16 um2 for matching
XMloadr right right vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMloadl
XMcrossl left right vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the diode, doubles the gain and stays short of latching
XMcrossr right left vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMcrossl

* hysteresis current
* The small current is steered by the output into the load on the side that is already winning.
XMhys steer vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.3 uA, sets the hysteresis against the pair gm
XMsteerl left buffer steer vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, lvt for headroom at 1.62 V
XMsteerr right out steer vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMsteerl

* second stage
* Half-size copies of the load diodes feed a pfet mirror, so the stage needs no tail and draws at most 10 uA.
XMcopyl mirror left vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMloadl, 10 uA when the pair is fully switched
XMcopyr stage2 right vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMcopyl
XMmirror1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long L, so the mirror error adds little offset
XMmirror2 stage2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XMmirror1

* output inverters
XMinv1n buffer stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on stage2
XMinv1p buffer stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2.4 times the nfet for a mid-rail trip
XMinv2n out buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few tens of fF of routing
XMinv2p out buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 2.4 times the nfet

.ends gerstrip_discriminator
