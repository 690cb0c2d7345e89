* gerstrip second integrator

.subckt gerstrip_integrator2 in out fb vbp vpi vcas vbn vdd vss

* one-section input T-network, pole 4 ns
XRA in n1 vss sky130_fd_pr__res_high_po w=0.35 l=4.06
XRB n1 sum vss sky130_fd_pr__res_high_po w=0.35 l=4.06
XCA vss n1 vss vss sky130_fd_pr__pfet_01v8 w=9.85 l=5 ad=2.86 as=2.86 pd=20.28 ps=20.28 m=4
* 1.5 pF of pfet gate in accumulation on 5k || 5k gives 3.8 ns, the unit trimmed with integrator1's to centre the peaking time

* feedback Ri 112k, gain 11
XRI fb sum vss sky130_fd_pr__res_high_po w=0.35 l=111.6

* amplifier
* devices at the preamplifier's densities and table points (input nfet_01v8_lvt L 0.15 gm/ID 18, load pfet_01v8 L 1 gm/ID 10, sink nfet_01v8 L 1 gm/ID 14)
XM1 d1 sum vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XMI d1 vpif vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=1 ad=1.68 as=1.68 pd=12.18 ps=12.18
XMC hz vcasf d1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML hz vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
XMF vdd hz out out sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* 20 um in weak inversion keeps hz low enough for the load at 1.62 V
XMS out vbnf vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3
* 30 uA sink slews the 300 mV falling edge of an 8 fC pulse
XCC hz vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 50 fF at the high-impedance node sets GBW so the loop crosses below the follower and cascode poles

* bias filters
* Each amplifier filters its own bias gates, because shared bias lines otherwise close a loop from the second integrator's output back into the preamplifier and ring near 13 MHz.
XRFP vbp vbpf vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRFI vpi vpif vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRFC vcas vcasf vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XRFN vbn vbnf vss sky130_fd_pr__res_high_po w=0.35 l=49.3
XCFP vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCFI vdd vpif vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCFC vss vcasf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCFN vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 50k with 100 um2 of gate oxide, about 1 pF: pole near 3 MHz

.ends gerstrip_integrator2
