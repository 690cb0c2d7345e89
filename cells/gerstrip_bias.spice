* gerstrip bias

.subckt gerstrip_bias ithr cal inj ith vbp vpi vcas vbn vbnt vbnc vbl vth vdd vss

* reference diode, 10 uA from the iref pin
XNREF vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nfet L 1 at 2 uA/um, gm/ID 14 table point: vbn for every sink of the channel

* PMOS load reference
XN1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* injector reference
XN2 vpi vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2 vpi vpi vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 20 uA/um, the density of every injector finger

* amplifier cascode gate
XP3 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN3 vcas vcas c3 vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28
* 7.5 uA/um, the cascodes' density, so Vgs tracks them
XR3 c3 vss vss sky130_fd_pr__res_high_po w=0.35 l=29.2
* 30k at 10 uA holds the input devices' drains near 0.3 V

* baseline replica
XP4 vbl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XN4 vbl vbl vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* 20 uA in 4 um lvt: the amplifiers' 5 uA/um, so vbl sits at their DC output level

* threshold replica
* The threshold current flows from this copy of vbl, not from vbl, so a code or Ithr change leaves the held baseline alone.
XP10 vth vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
XN10 vth vth vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* matched to XN4; 30 uA less the threshold current (about 10 uA at code 8) leaves XN10 at XN4's 20 uA, so vth sits at vbl at mid-range

* NMOS cascode gate
XP5 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN5 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 10 uA in 0.5/1.3 splits the room under ith between the sinks and their cascodes

* trim DAC sink reference
* The DAC's switching kicks its sink gates, so it gets its own vbn copy and the amplifiers' sinks stay quiet.
XP6 vbnt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN9 vbnt vbnt vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=1 ad=0.84 as=0.84 pd=6.38 ps=6.38
* 10 uA in 2.9 um rather than 5 um raises each DAC unit to about 0.7 uA, for a trim range of 3 sigma of the untrimmed spread

* threshold current mirror
XN6 ithr ithr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN7 c7 ithr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN8 ith vbnc c7 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* calibration injection, 100 fF
XCAL cal inj sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.ends gerstrip_bias
