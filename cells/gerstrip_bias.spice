* gerstrip bias

.subckt gerstrip_bias iref ithr cal inj ith vbp vpi vcas vbn vbnt vbnc vbl vth vdd vss

* reference diode, 10 uA from the iref pin
XNREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nfet L 1 at 2 uA/um, gm/ID 14 table point: the sink gate of the whole channel

* PMOS load reference
XN1 pd iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP1 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* injector reference
XN2 pid iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 pid pid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.54 l=1 ad=0.447 as=0.447 pd=3.66 ps=3.66
* 20 uA at the injectors' 14 uA/um (pfet_01v8_lvt L 1 gm/ID 3 table point); lvt keeps XN2 saturated at ss, -40 C

* amplifier cascode gate
XP3 cd pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN3 cd cd c3 vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28
* 7.5 uA/um, the cascodes' density, so Vgs tracks them
XR3 c3 vss vss sky130_fd_pr__res_high_po w=0.35 l=29.2
* 30k at 10 uA holds the input devices' drains near 0.3 V

* baseline level
XP4 bld pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN4 bld bld vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA in 2 um lvt: the amplifiers' 5 uA/um, so vbl sits at their DC output level
XRBL bld vbl vss sky130_fd_pr__res_high_po w=0.35 l=99.4
XCBL vss vbl vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* 100k with 1.7 pF keeps supply and code-change kicks on the diode off the held baseline

* threshold buffer
* vth follows vbl through a unity-gain amplifier, so the threshold current leaves vbl and its level alone.
XTT ttail iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA to vbl ttail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTB td vth ttail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 80 um2 each for 0.9 mV of offset, 2 uA tail, gm/ID 23 (nfet_01v8_lvt L 4 gm/ID 22 table point) keeps the tail above 0.15 V
XTPD td td vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTPO to td vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTO vth to vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTS vth iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=6.08 ps=6.08
* the output carries its 5 uA sink plus the 5 to 16 uA threshold current
XTC to vth sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.5 pF Miller capacitor, about 10 MHz of unity gain against the output pole near 80 MHz

* NMOS cascode gate
XP5 vbnc pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN5 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 10 uA in 0.5/1.3 splits the room under ith between the sinks and their cascodes

* trim DAC sink reference
* The DAC's switching kicks its sink gates, so it gets its own vbn copy and the amplifiers' sinks stay quiet.
XP6 vbnt pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN9 vbnt vbnt vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=1 ad=0.84 as=0.84 pd=6.38 ps=6.38
* 10 uA in 2.9 um rather than 5 um raises each DAC unit to about 0.7 uA, for a trim range of 3 sigma of the untrimmed spread

* threshold current mirror
XN6 ithr ithr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN7 c7 ithr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN8 ith vbnc c7 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output filters
* Every line that reaches an amplifier leaves through 500k and about 5 pF of gate, a pole near 60 kHz,
* so the reference diodes' noise stays out of the signal band.
XRFP pd vbp vss sky130_fd_pr__res_high_po w=0.35 l=499.4
XCFP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
XRFI pid vpi vss sky130_fd_pr__res_high_po w=0.35 l=499.4
XCFI vdd vpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
XRFC cd vcas vss sky130_fd_pr__res_high_po w=0.35 l=499.4
XCFC vss vcas vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
XRFN iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=499.4
XCFN vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
* lvt gates stay inverted at every corner: vbp and vpi sit about 1.1 V under vdd, vcas and vbn 0.7 to 1 V over vss

* calibration injection, 100 fF
XCAL cal inj sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.ends gerstrip_bias
