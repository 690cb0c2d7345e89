* gerstrip bias

.subckt gerstrip_bias iref ithr cal inj ith vbp vpi vcas vbn vbnt vbl vth vdd vss

* reference diode, 10 uA from the iref pin
XNREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nfet L 1 at 2 uA/um, gm/ID 14 table point: the sink gate of the whole channel

* PMOS load reference
XN1 pd iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* injector reference
XN2 pid iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 pid pid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.54 l=1 ad=0.447 as=0.447 pd=3.66 ps=3.66
* 20 uA in 1.54 um gives the injectors the same 14 uA/um (pfet_01v8_lvt L 1 gm/ID 3 table point) once the
* narrow device's own loss is counted; lvt keeps XN2 saturated at ss, -40 C

* amplifier cascode gate
XP3 cd pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN3 cd cd c3 vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28
* 7.5 uA/um, the cascodes' density, so Vgs tracks them
XR3 c3 vss vss sky130_fd_pr__res_high_po w=0.35 l=29.2
* 30k at 10 uA holds the input devices' drains near 0.3 V

* baseline level
XN11 pv iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=6.08 ps=6.08
XP11 pv pv vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 5 uA at a quarter of vbp's density (pfet_01v8 L 1 gm/ID 14 table point), so the 20 uA copies below
* saturate with about 0.1 V
XPV vin pv vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XKV vin vin dv dv sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMV dv vin bld vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XN4 bld bld vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA in 4 um lvt: the amplifiers' 5 uA/um, so vbl sits at their DC output level
XRBL bld vbl vss sky130_fd_pr__res_high_po w=0.35 l=99.4
XCBL vss vbl vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* 100k with 1.7 pF keeps supply and code-change kicks on the diode off the held baseline

* threshold level, a flipped voltage follower of the vbl branch
* XMF carries a fixed 20 uA, so vth sits one matched Vgs under vin, at the vbl diode's level, and XMS
* takes up whatever current vth is left with. The local loop holds vth within a few millivolts of its
* level while a code change settles in the discriminator's return mirror.
XPF fx pv vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XKF fx vin fd fd sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF fd vin vth vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* XMV and XMF are 80 um2 of lvt in weak inversion, about 0.9 mV of vth - vbl spread. XKV and XKF, in
* an isolated p-well with the body at the source, have no body effect and hold both drains 0.1 V under
* their gates, so the code, which moves fx by 0.4 V, leaves XMF's drain alone. Standard nfets here put
* vin 0.12 V from vdd at ss, -40 C.
XMS vth fx vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* long, so its Vgs holds fx high enough for the cascode at every corner; it carries the 20 uA of XMF
* alone, because the discriminator returns the threshold current to vth
XCF fx vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.5 pF at fx sets the loop's dominant pole against the load on vth

* NMOS cascode gate
XP5 vbnc pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN5 vbnc vbnc c5 vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XR5 c5 vss vss sky130_fd_pr__res_high_po w=0.35 l=29.4
* vbnc is one cascode Vgs over 0.3 V: 10 uA at the cascodes' 1.4 uA/um tracks their Vgs over
* temperature, and 30k leaves each sink under a cascode 0.3 V. A plain diode here gave the DAC's cascode
* 29 mV of room at ss, 105 C and its sink 160 mV.

* trim DAC sink reference
* The DAC's switching kicks its sink gates, so it gets its own vbn copy and the amplifiers' sinks stay quiet.
XP6 vbnt pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN9 vbnt vbnt vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=1 ad=0.84 as=0.84 pd=6.38 ps=6.38
* 10 uA in 2.9 um rather than 5 um sets each DAC unit, a 0.55/14 sink, to about 0.17 uA, a trim step of about 0.07 fC

* threshold current mirror
XN6 ithr ithr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN7 c7 ithr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN8 ith vbnc c7 vss sky130_fd_pr__nfet_01v8 w=6.8 l=1 ad=1.972 as=1.972 pd=14.18 ps=14.18
* 2.75 uA for the nominal 1.30 fC; at the 10.6 uA of a 4 fC threshold 6.8 um runs at the density of XN5, so c7 still sits
* near 0.3 V and XN7 keeps its headroom at the slow, cold crossing

* output filters
* Every line that reaches an amplifier leaves through 300k. With the amplifiers' own filter capacitors
* the poles sit between 38 and 77 kHz over the corners (an AC run from each reference node), so the
* reference diodes' noise stays out of the signal band and the lines still settle soon after power-up.
XRFP pd vbp vss sky130_fd_pr__res_high_po w=0.35 l=299.4
XCFP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XRFI pid vpi vss sky130_fd_pr__res_high_po w=0.35 l=299.4
XCFI vdd vpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XRFC cd vcas vss sky130_fd_pr__res_high_po w=0.35 l=299.4
XCFC vss vcas vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XRFN iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=299.4
XCFN vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
* 3.4 pF on vbp and vpi, 6.7 pF on vcas and vbn, in lvt gates that stay inverted at every corner; the
* amplifiers' filters add about 5 pF to vbp, 9 pF to vpi and 2.5 pF to the others

* calibration injection, 100 fF
XCAL cal inj sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.ends gerstrip_bias
