* gerstrip trim DAC

* unit current cell
.subckt gerstrip_trimdac_unit ith enable vbn vcas vss
XMsink low vbn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=6.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 0.75 uA from vbn, the nfet_01v8 L 4 gm/ID 10 table point (1.16 uA/um) taken to L 6.5; 7 um2 for matching
XMswitch high enable low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 5 mV drop at 0.75 uA, L 0.5 for low off leakage
XMcascode ith vcas high vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet_01v8 L 1 gm/ID 18 table point (0.74 uA/um), so its Vgs and Vdsat stay small
.ends gerstrip_trimdac_unit

.subckt gerstrip_trimdac trim3 trim2 trim1 trim0 ith vbn vdd vss

* cascode gate
* The DAC makes its own cascode gate, one long-diode Vgs up, so the sinks keep their headroom at every corner.
* The switch sits under the cascode, where its gate has a volt of drive at 1.62 V.
XMrefsink gate vbn vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=6.5 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ copy of a unit sink
XMrefload gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet_01v8_lvt L 4 gm/ID 9 table point (0.22 uA/um), a small Vdsat under the 1.2 V cascode gate at 1.62 V
XMrefcopy vcas gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMrefload
XMrefdiode vcas vcas stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two L 10 devices act as one of L 20, between the nfet_01v8 L 4 gm/ID 3 and 4 table points taken to L 20
XMrefstack stack vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a Vgs near 1.15 V that leaves the sinks 0.4 V; a single L 20 diode stalls the operating point

* bit 0
Xunit0 ith trim0 vbn vcas vss gerstrip_trimdac_unit

* bit 1
Xunit1 ith trim1 vbn vcas vss gerstrip_trimdac_unit
Xunit2 ith trim1 vbn vcas vss gerstrip_trimdac_unit

* bit 2
Xunit3 ith trim2 vbn vcas vss gerstrip_trimdac_unit
Xunit4 ith trim2 vbn vcas vss gerstrip_trimdac_unit
Xunit5 ith trim2 vbn vcas vss gerstrip_trimdac_unit
Xunit6 ith trim2 vbn vcas vss gerstrip_trimdac_unit

* bit 3
Xunit7 ith trim3 vbn vcas vss gerstrip_trimdac_unit
Xunit8 ith trim3 vbn vcas vss gerstrip_trimdac_unit
Xunit9 ith trim3 vbn vcas vss gerstrip_trimdac_unit
Xunit10 ith trim3 vbn vcas vss gerstrip_trimdac_unit
Xunit11 ith trim3 vbn vcas vss gerstrip_trimdac_unit
Xunit12 ith trim3 vbn vcas vss gerstrip_trimdac_unit
Xunit13 ith trim3 vbn vcas vss gerstrip_trimdac_unit
Xunit14 ith trim3 vbn vcas vss gerstrip_trimdac_unit

.ends gerstrip_trimdac
