* gerstrip first integrator

.subckt gerstrip_integrator1 in out fb hold vbp vpi vcas vbn vdd vss

* two-section input T-network, poles 10 ns and 4 ns
XRA in n1 vss sky130_fd_pr__res_high_po w=0.35 l=3.05 m=2
XRB n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=7.08 m=2
XRC n2 hold vss sky130_fd_pr__res_high_po w=0.35 l=7.08 m=2
* 2k, 4k, 4k as pairs of 4k and 8k units: half the first channel's impedance halves their noise current into hold
XCA vss n1 vss vss sky130_fd_pr__pfet_01v8 w=9.85 l=5 ad=2.86 as=2.86 pd=20.28 ps=20.28 m=12
XCB vss n2 vss vss sky130_fd_pr__pfet_01v8 w=9.85 l=5 ad=2.86 as=2.86 pd=20.28 ps=20.28 m=6
* 4.5 pF and 2.26 pF: a1 = 14 ns and a2 = 40 ns2 at the halved resistance, less 1.5 % so that the
* extracted peaking time sits midway between the crossed corners
* accumulation MOS capacitors: pfet gates over an n-well held at vss, 0.38 pF per 50 um2 at 0.65 V, track the gate oxide against the poly resistors
* The kit varactor (cap_var_lvt) overflows its cosh term during the operating point and voids the run, so plain pfet gates serve instead.

* feedback Ri 40k, gain 4
XRI fb hold vss sky130_fd_pr__res_high_po w=0.35 l=39.32

* amplifier, the preamplifier's topology at one seventh of its current
* devices at the preamplifier's densities and table points (input nfet_01v8_lvt L 0.15 gm/ID 18, load pfet_01v8 L 1 gm/ID 10, sink nfet_01v8 L 1 gm/ID 14)
XM1 d1 hold vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* 20 um at 100 uA: same 5 uA/um as the preamplifier input, so its Vgs and DC level match
XMI d1 vpif vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=1 ad=1.68 as=1.68 pd=12.18 ps=12.18
* injector 80 uA at the preamplifier's injector density
XMC hz vcasf d1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML hz vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* 20 uA load from vbp
XMF vdd hz out out sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* 20 um in weak inversion keeps hz low enough for the load at 1.62 V
XMS out vbnf vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
* 20 uA follower drives Ri and the 10k input of the second integrator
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

.ends gerstrip_integrator1
