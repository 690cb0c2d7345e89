* gerstrip threshold DAC

* unit current cell
.subckt gerstrip_thrdac_unit out bit vbn vss
XMswitch out bit low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, under 1 mV at 0.21 uA with a volt of drive; L 0.5 for low off leakage, which leaves 0.34 nA a copy at code 0, ss, 105 C
XMsink low vbn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.21 uA at 0.26 uA/um, near the nfet_01v8 L 4 gm/ID 10 table point taken to L 16; 13.4 um2 gives 0.92 mV of Vt sigma, about 1 % of unit current
.ends gerstrip_thrdac_unit

* sixteen units on one bit line
.subckt gerstrip_thrdac_block out bit vbn vss
Xunit0 out bit vbn vss gerstrip_thrdac_unit
Xunit1 out bit vbn vss gerstrip_thrdac_unit
Xunit2 out bit vbn vss gerstrip_thrdac_unit
Xunit3 out bit vbn vss gerstrip_thrdac_unit
Xunit4 out bit vbn vss gerstrip_thrdac_unit
Xunit5 out bit vbn vss gerstrip_thrdac_unit
Xunit6 out bit vbn vss gerstrip_thrdac_unit
Xunit7 out bit vbn vss gerstrip_thrdac_unit
Xunit8 out bit vbn vss gerstrip_thrdac_unit
Xunit9 out bit vbn vss gerstrip_thrdac_unit
Xunit10 out bit vbn vss gerstrip_thrdac_unit
Xunit11 out bit vbn vss gerstrip_thrdac_unit
Xunit12 out bit vbn vss gerstrip_thrdac_unit
Xunit13 out bit vbn vss gerstrip_thrdac_unit
Xunit14 out bit vbn vss gerstrip_thrdac_unit
Xunit15 out bit vbn vss gerstrip_thrdac_unit
.ends gerstrip_thrdac_block

* output copy, also the master's unit
.subckt gerstrip_thrdac_copy out gate vcas vdd
XMmirror mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10.6 uA at 0.33 uA/um, pfet_01v8 L 2 gm/ID 12 table point; 64 um2 gives 0.73 mV of Vt sigma, about 0.9 % of copy current
XMcascode out vcas mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for a small Vsg under a 1.62 V supply; 0.66 uA/um keeps its Vdsat near 0.15 V
.ends gerstrip_thrdac_copy

.subckt gerstrip_thrdac dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 iref
+ ithr0 ithr1 ithr2 ithr3 ithr4 ithr5 ithr6 ithr7 ithr8 ithr9 ithr10 ithr11 ithr12 ithr13 ithr14 ithr15
+ ithr16 ithr17 ithr18 ithr19 ithr20 ithr21 ithr22 ithr23 ithr24 ithr25 ithr26 ithr27 ithr28 ithr29 ithr30 ithr31
+ ithr32 ithr33 ithr34 ithr35 ithr36 ithr37 ithr38 ithr39 ithr40 ithr41 ithr42 ithr43 ithr44 ithr45 ithr46 ithr47
+ ithr48 ithr49 ithr50 ithr51 ithr52 ithr53 ithr54 ithr55 ithr56 ithr57 ithr58 ithr59 ithr60 ithr61 ithr62 ithr63
+ vdd vss

* Binary weighting rather than a thermometer decoder: with 1 % units the midscale carry, 128 units
* against 127, has 0.15 LSB of rms error, so every code step stays positive without decoding logic
* in the analog block.

* reference diode, 48 units take the 10 uA at iref
Xref0 iref vdd iref vss gerstrip_thrdac_block
Xref1 iref vdd iref vss gerstrip_thrdac_block
Xref2 iref vdd iref vss gerstrip_thrdac_block

* cascode gate
* A 130k drop above a cascode replica holds every mirror's Vsd near 0.45 V at its top-code current.
Xcasref casdiode vdd iref vss gerstrip_thrdac_block
XMcasdiode casdiode casdiode castop vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3.3 uA at the cascodes' 0.66 uA/um, with their body effect
XRcas vdd castop vss sky130_fd_pr__res_high_po w=0.35 l=129.4 $ 130k, 0.43 V at 3.3 uA, which splits the room above the load between mirror and cascode
XRcasline casdiode vcas vss sky130_fd_pr__res_high_po w=0.35 l=299.4 $ 300k with the 69 cascode gates keeps the replica's noise off the 6.4 mm line

* bits 0 to 3
Xbit0 sum dac0 iref vss gerstrip_thrdac_unit
Xbit1a sum dac1 iref vss gerstrip_thrdac_unit
Xbit1b sum dac1 iref vss gerstrip_thrdac_unit
Xbit2a sum dac2 iref vss gerstrip_thrdac_unit
Xbit2b sum dac2 iref vss gerstrip_thrdac_unit
Xbit2c sum dac2 iref vss gerstrip_thrdac_unit
Xbit2d sum dac2 iref vss gerstrip_thrdac_unit
Xbit3a sum dac3 iref vss gerstrip_thrdac_unit
Xbit3b sum dac3 iref vss gerstrip_thrdac_unit
Xbit3c sum dac3 iref vss gerstrip_thrdac_unit
Xbit3d sum dac3 iref vss gerstrip_thrdac_unit
Xbit3e sum dac3 iref vss gerstrip_thrdac_unit
Xbit3f sum dac3 iref vss gerstrip_thrdac_unit
Xbit3g sum dac3 iref vss gerstrip_thrdac_unit
Xbit3h sum dac3 iref vss gerstrip_thrdac_unit

* bits 4 to 7
Xbit4 sum dac4 iref vss gerstrip_thrdac_block
Xbit5a sum dac5 iref vss gerstrip_thrdac_block
Xbit5b sum dac5 iref vss gerstrip_thrdac_block
Xbit6a sum dac6 iref vss gerstrip_thrdac_block
Xbit6b sum dac6 iref vss gerstrip_thrdac_block
Xbit6c sum dac6 iref vss gerstrip_thrdac_block
Xbit6d sum dac6 iref vss gerstrip_thrdac_block
Xbit7a sum dac7 iref vss gerstrip_thrdac_block
Xbit7b sum dac7 iref vss gerstrip_thrdac_block
Xbit7c sum dac7 iref vss gerstrip_thrdac_block
Xbit7d sum dac7 iref vss gerstrip_thrdac_block
Xbit7e sum dac7 iref vss gerstrip_thrdac_block
Xbit7f sum dac7 iref vss gerstrip_thrdac_block
Xbit7g sum dac7 iref vss gerstrip_thrdac_block
Xbit7h sum dac7 iref vss gerstrip_thrdac_block

* master, five copies
* Each unit is 10 uA / 48 and the master divides by five, so code 255 gives 255/240 of 10 uA a copy.
* The master's mirrors take their gate from its cascodes' drain, so they sit at the copies' Vsd.
Xmaster0 sum sum vcas vdd gerstrip_thrdac_copy
Xmaster1 sum sum vcas vdd gerstrip_thrdac_copy
Xmaster2 sum sum vcas vdd gerstrip_thrdac_copy
Xmaster3 sum sum vcas vdd gerstrip_thrdac_copy
Xmaster4 sum sum vcas vdd gerstrip_thrdac_copy

* gate line filter
* The line's noise reaches every channel alike, so 300k with the copies' gates and XCgate holds
* its noise bandwidth well under 100 kHz.
XRgate sum gate vss sky130_fd_pr__res_high_po w=0.35 l=299.4 $ 300k, a pole near 20 kHz with about 25 pF of copy gates
XCgate vdd gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pF at the line's driven end, inverted at every code above a few LSB

* output copies
Xcopy0 ithr0 gate vcas vdd gerstrip_thrdac_copy
Xcopy1 ithr1 gate vcas vdd gerstrip_thrdac_copy
Xcopy2 ithr2 gate vcas vdd gerstrip_thrdac_copy
Xcopy3 ithr3 gate vcas vdd gerstrip_thrdac_copy
Xcopy4 ithr4 gate vcas vdd gerstrip_thrdac_copy
Xcopy5 ithr5 gate vcas vdd gerstrip_thrdac_copy
Xcopy6 ithr6 gate vcas vdd gerstrip_thrdac_copy
Xcopy7 ithr7 gate vcas vdd gerstrip_thrdac_copy
Xcopy8 ithr8 gate vcas vdd gerstrip_thrdac_copy
Xcopy9 ithr9 gate vcas vdd gerstrip_thrdac_copy
Xcopy10 ithr10 gate vcas vdd gerstrip_thrdac_copy
Xcopy11 ithr11 gate vcas vdd gerstrip_thrdac_copy
Xcopy12 ithr12 gate vcas vdd gerstrip_thrdac_copy
Xcopy13 ithr13 gate vcas vdd gerstrip_thrdac_copy
Xcopy14 ithr14 gate vcas vdd gerstrip_thrdac_copy
Xcopy15 ithr15 gate vcas vdd gerstrip_thrdac_copy
Xcopy16 ithr16 gate vcas vdd gerstrip_thrdac_copy
Xcopy17 ithr17 gate vcas vdd gerstrip_thrdac_copy
Xcopy18 ithr18 gate vcas vdd gerstrip_thrdac_copy
Xcopy19 ithr19 gate vcas vdd gerstrip_thrdac_copy
Xcopy20 ithr20 gate vcas vdd gerstrip_thrdac_copy
Xcopy21 ithr21 gate vcas vdd gerstrip_thrdac_copy
Xcopy22 ithr22 gate vcas vdd gerstrip_thrdac_copy
Xcopy23 ithr23 gate vcas vdd gerstrip_thrdac_copy
Xcopy24 ithr24 gate vcas vdd gerstrip_thrdac_copy
Xcopy25 ithr25 gate vcas vdd gerstrip_thrdac_copy
Xcopy26 ithr26 gate vcas vdd gerstrip_thrdac_copy
Xcopy27 ithr27 gate vcas vdd gerstrip_thrdac_copy
Xcopy28 ithr28 gate vcas vdd gerstrip_thrdac_copy
Xcopy29 ithr29 gate vcas vdd gerstrip_thrdac_copy
Xcopy30 ithr30 gate vcas vdd gerstrip_thrdac_copy
Xcopy31 ithr31 gate vcas vdd gerstrip_thrdac_copy
Xcopy32 ithr32 gate vcas vdd gerstrip_thrdac_copy
Xcopy33 ithr33 gate vcas vdd gerstrip_thrdac_copy
Xcopy34 ithr34 gate vcas vdd gerstrip_thrdac_copy
Xcopy35 ithr35 gate vcas vdd gerstrip_thrdac_copy
Xcopy36 ithr36 gate vcas vdd gerstrip_thrdac_copy
Xcopy37 ithr37 gate vcas vdd gerstrip_thrdac_copy
Xcopy38 ithr38 gate vcas vdd gerstrip_thrdac_copy
Xcopy39 ithr39 gate vcas vdd gerstrip_thrdac_copy
Xcopy40 ithr40 gate vcas vdd gerstrip_thrdac_copy
Xcopy41 ithr41 gate vcas vdd gerstrip_thrdac_copy
Xcopy42 ithr42 gate vcas vdd gerstrip_thrdac_copy
Xcopy43 ithr43 gate vcas vdd gerstrip_thrdac_copy
Xcopy44 ithr44 gate vcas vdd gerstrip_thrdac_copy
Xcopy45 ithr45 gate vcas vdd gerstrip_thrdac_copy
Xcopy46 ithr46 gate vcas vdd gerstrip_thrdac_copy
Xcopy47 ithr47 gate vcas vdd gerstrip_thrdac_copy
Xcopy48 ithr48 gate vcas vdd gerstrip_thrdac_copy
Xcopy49 ithr49 gate vcas vdd gerstrip_thrdac_copy
Xcopy50 ithr50 gate vcas vdd gerstrip_thrdac_copy
Xcopy51 ithr51 gate vcas vdd gerstrip_thrdac_copy
Xcopy52 ithr52 gate vcas vdd gerstrip_thrdac_copy
Xcopy53 ithr53 gate vcas vdd gerstrip_thrdac_copy
Xcopy54 ithr54 gate vcas vdd gerstrip_thrdac_copy
Xcopy55 ithr55 gate vcas vdd gerstrip_thrdac_copy
Xcopy56 ithr56 gate vcas vdd gerstrip_thrdac_copy
Xcopy57 ithr57 gate vcas vdd gerstrip_thrdac_copy
Xcopy58 ithr58 gate vcas vdd gerstrip_thrdac_copy
Xcopy59 ithr59 gate vcas vdd gerstrip_thrdac_copy
Xcopy60 ithr60 gate vcas vdd gerstrip_thrdac_copy
Xcopy61 ithr61 gate vcas vdd gerstrip_thrdac_copy
Xcopy62 ithr62 gate vcas vdd gerstrip_thrdac_copy
Xcopy63 ithr63 gate vcas vdd gerstrip_thrdac_copy

.ends gerstrip_thrdac
