* gerstrip preamplifier

.subckt gerstrip_preamp in out fb vbp vpi vcas vbn vdd vss

* input pair of current paths
XM1 d1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32
* 160 um lvt at 825 uA: gm/ID 18 (5.2 uA/um, nfet_01v8_lvt L 0.15 gm/ID 18 table point at 5.96 uA/um), gm 15 mS for GBW, Vgs 0.65 V keeps the follower chain under 1.25 V
XMI d1 vpif vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10
* injector 10 x 70 uA (14 uA/um, pfet_01v8_lvt L 1 gm/ID 3 table point, for a low gm): carries most of the input current so the cascode branch stays light and fast; L 1 adds gate area but no drain capacitance at d1

* cascode and load
XMC hz vcasf d1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* 20 um at 150 uA (nfet_01v8_lvt L 0.15 gm/ID 16 table point, 9.7 uA/um, fT 21 GHz): gm 3 mS puts the cascode pole near 2 GHz
XML hz vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=30
* 150 um, L 1 at 1 uA/um from vbp (pfet_01v8 L 1 gm/ID 10 table point, gm/gds 229): 150 uA, long for Kv about 200 at the high-impedance node

* follower with body at source
XMF vdd hz out out sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24
* 120 um lvt at 130 uA: weak inversion, below the nfet_01v8_lvt L 0.15 gm/ID 20 table point (3.1 uA/um), Vgs about 0.55 V, so hz sits near 1.2 V and the load keeps 0.4 V at 1.62 V
XMS out vbnf vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=13
* 13 x 10 uA from vbn (nfet_01v8 L 1 gm/ID 14 table point, 1.9 uA/um): 130 uA puts the follower pole above 1 GHz with the input open
XCC hz vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 100 fF at the high-impedance node holds the open-input loop back from the follower pole

* feedback RF 40 k and Cf 250 fF, tau_f 10 ns
XRF fb in vss sky130_fd_pr__res_high_po w=0.35 l=39.2
XCF fb in sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XCIN in vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF on the input holds the loop's feedback factor near 0.2 with the strip unbonded (50 deg instead of 38); against the 18 pF sensor it costs about 3 % of ENC

* bias filters
* Each amplifier filters its own bias gates, because shared bias lines otherwise close a loop from the second integrator's output back into the preamplifier and ring near 13 MHz.
XRFP vbp vbpf vss sky130_fd_pr__res_high_po w=0.35 l=299
XRFI vpi vpif vss sky130_fd_pr__res_high_po w=0.35 l=299
XRFC vcas vcasf vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRFN vbn vbnf vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XCFP vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCFI vdd vpif vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=3
XCFC vss vcasf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCFN vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 50k with 100 um2 of gate oxide, about 1 pF: pole near 3 MHz on the cascode and sink gates
* The injector and load gates get 300k with 7 pF and 3 pF, poles near 80 and 180 kHz, because their gate noise reaches the input device's drain and is series noise in the signal band.

.ends gerstrip_preamp
