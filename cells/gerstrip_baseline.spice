* gerstrip baseline holder

.subckt gerstrip_baseline sense vbl hold vbp vbn vdd vss

* input filter
XRS sense sf vss sky130_fd_pr__res_high_po w=0.35 l=99.4
XCS vss sf vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 100k with 0.85 pF, a pole near 2 MHz: hides the pair's gate capacitance from the second integrator's loop,
* which lost 7 deg of margin with the pairs on sh2 directly

* tail
XMT1 tail vbn t1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=18 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=18 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 x 36 um in two series units against the 5/1 vbn diode: about 30 nA, which sets the loop time constant near 5 us

* input pair
XMA xa sf tail vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB xb vbl tail vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 40 um2 of nfet_01v8 each, about 0.75 mV of offset; deep weak inversion (gm/ID near 27, below the L 4 gm/ID 24 table point)

* cascodes
XKA da vbl xa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKB vc vbl xb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The pair's drain-induced barrier lowering alone gave 4.7 mV of offset per volt between vc and da. An lvt
* cascode on vbl holds both drains 0.13 V over the tail and cuts that to 0.3 mV per volt.

* mirror load, no current division
XPA1 ma da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 da da ma vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 mb da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 vc da mb vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 x 40 um per side in two series units: moderate inversion at 15 nA halves the mirror's offset against the pair's

* integrating capacitor
XCI vss vc vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4
* 1600 um2 of lvt gate, about 13 pF in inversion at vc near 0.8 V; referred to vss like the converter

* correction sink
XMN hold vc sn vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRN sn vss vss sky130_fd_pr__res_high_po w=0.35 l=79.4
* 80k, several times the device's 1/gm, so the sink's noise current is near that of 80k. The sink sits
* under hold, which is lowest with fast transistors at 105 C, so it is wide for a small Vdsat.

* fixed correction source
XRP vdd sp vss sky130_fd_pr__res_high_po w=0.35 l=199.4
XMP hold vpf sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.3 uA through 200k; the sink swings about it, so the holder corrects -2.2 to +2.3 uA

* source bias, a replica of the source
XNR vpr vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XRR vdd sr vss sky130_fd_pr__res_high_po w=0.35 l=199.4
XPR vpr vpr sr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF vpr vpf vss sky130_fd_pr__res_high_po w=0.35 l=499.4
XCF vdd vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6
* 500k with 5 pF of lvt gate, a pole near 60 kHz, keeps the replica's noise off hold

* power-up boost
* A separate pair pushes vc up only while sense is more than about 40 mV above vbl. At power-up vc starts
* at vss, so sense sits high until the sink catches up.
XBT btail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBA vdd sense btail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBB pb vbl btail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBP pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBC bx pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR bx vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XBD bx bx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBO vc bx vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2 uA tail. The vbl side's copy meets a 0.6 uA sink at bx, and only when it falls below that does the
* bx diode conduct; the 1:5 mirror then gives up to 3 uA, a boost loop near 4 MHz, well below the
* shaper's poles.

* boost timer
* The boost also answered the falling edge of a calibration step, which sends sh2 up for 50 ns, and left
* the baseline 10 mV low. It is therefore held off, with bx tied to vdd, once 25 nA has charged 3.4 pF
* past the inverter's threshold, 23 to 38 us after the supply starts to rise. Its tail keeps running,
* because opening it kicked vbl and moved sh2 by 5 mV.
XTI tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC vss tm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XTN td tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP td tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBK bx td vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gerstrip_baseline
