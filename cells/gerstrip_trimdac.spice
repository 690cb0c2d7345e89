* gerstrip trim DAC

* unit current cell
.subckt gerstrip_trimdac_unit ith enable vbn vcas vss
XMsink low vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=14 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 0.17 uA from vbn at 4.3 uA per square (nfet_01v8 L 4 gm/ID 10 table point taken to L 14), a step of 0.07 fC across the 17.7 kOhm Rth; 7.7 um2 for matching
XMswitch high enable low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, 1 mV drop at 0.17 uA, L 0.5 for low off leakage
XMcascode ith vcas high vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet_01v8 L 1 below the gm/ID 18 table point (0.74 uA/um), so its Vgs and Vdsat stay small
.ends gerstrip_trimdac_unit

.subckt gerstrip_trimdac trim3 trim2 trim1 trim0 ith vbn vdd vss

* cascode gate
* The DAC makes its own cascode gate, one long-diode Vgs up, so the sinks keep their headroom at every corner.
* The switch sits under the cascode, where its gate has a volt of drive at 1.62 V.
XMrefsink gate vbn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=14 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of a unit sink
XMrefload gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet_01v8_lvt L 4 gm/ID 9 table point (0.22 uA/um), a small Vdsat under the cascode gate at 1.62 V
XMrefcopy vcas gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times XMrefload, so the diode stack sits near 1 V with the quarter-size unit
XMrefdiode vcas vcas stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two L 10 devices act as one of L 20, near the nfet_01v8 L 4 gm/ID 6 table point taken to L 20
XMrefstack stack vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a Vgs near 1.0 V that leaves the sinks about 0.37 V; a single L 20 diode stalls the operating point

* middle of the range
* Eight always-on units feed a pfet mirror that returns their current to ith, so code 8 adds nothing, code 0
* lowers the threshold by eight steps and code 15 raises it by seven.
Xfixed0 fixed vdd vbn vcas vss gerstrip_trimdac_unit
Xfixed1 fixed vdd vbn vcas vss gerstrip_trimdac_unit
Xfixed2 fixed vdd vbn vcas vss gerstrip_trimdac_unit
Xfixed3 fixed vdd vbn vcas vss gerstrip_trimdac_unit
Xfixed4 fixed vdd vbn vcas vss gerstrip_trimdac_unit
Xfixed5 fixed vdd vbn vcas vss gerstrip_trimdac_unit
Xfixed6 fixed vdd vbn vcas vss gerstrip_trimdac_unit
Xfixed7 fixed vdd vbn vcas vss gerstrip_trimdac_unit
XMfixdiode fixed fixed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.37 uA at 0.69 uA per square, so its Vdsat stays under the sense diode's Vsg at 1 fC and 105 C; 32 um2 for matching
XMfixcopy ith fixed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMfixdiode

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
