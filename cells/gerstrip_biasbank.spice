* gerstrip bias bank

* output copy, also the master
.subckt gerstrip_biasbank_copy out gate vcas vdd
XMmirror mid gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA at 0.5 uA/um, pfet_01v8 L 2 gm/ID 10.5; 40 um2 gives 0.93 mV of Vt sigma, about 1 % of copy current
XMcascode out vcas mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for a small Vsg under a 1.62 V supply; 0.63 uA/um keeps its Vdsat near 0.15 V
.ends gerstrip_biasbank_copy

.subckt gerstrip_biasbank iref
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10 iref11 iref12 iref13 iref14 iref15
+ iref16 iref17 iref18 iref19 iref20 iref21 iref22 iref23 iref24 iref25 iref26 iref27 iref28 iref29 iref30 iref31
+ iref32 iref33 iref34 iref35 iref36 iref37 iref38 iref39 iref40 iref41 iref42 iref43 iref44 iref45 iref46 iref47
+ iref48 iref49 iref50 iref51 iref52 iref53 iref54 iref55 iref56 iref57 iref58 iref59 iref60 iref61 iref62 iref63
+ vdd vss

* reference diode and master
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA at 1 uA/um, nfet_01v8 L 4 gm/ID 10.5 table point
XMsink sum iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XMref; its Vdsat of 0.13 V fits under the master's 0.33 V at ss, -40 C
Xmaster sum sum vcas vdd gerstrip_biasbank_copy

* cascode gate
* A 130k drop above a cascode replica holds every mirror's Vsd near 0.45 V.
XMcassink casdiode iref vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 3.4 uA, a third of XMref
XMcasdiode casdiode casdiode castop vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3.4 uA at the cascodes' density, with their body effect
XRcas vdd castop vss sky130_fd_pr__res_high_po w=0.35 l=129.4 $ 130k, 0.44 V at 3.4 uA, which splits the room above the load between mirror and cascode
XRcasline casdiode vcas vss sky130_fd_pr__res_high_po w=0.35 l=299.4 $ 300k with the 65 cascode gates keeps the replica's noise off the 6.4 mm line

* gate line filter
* The line's noise reaches every channel's reference alike, so it is filtered as the DAC's line is.
XRgate sum gate vss sky130_fd_pr__res_high_po w=0.35 l=299.4 $ 300k, a pole near 30 kHz with about 16 pF of copy gates
XCgate vdd gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pF at the line's driven end

* output copies
Xcopy0 iref0 gate vcas vdd gerstrip_biasbank_copy
Xcopy1 iref1 gate vcas vdd gerstrip_biasbank_copy
Xcopy2 iref2 gate vcas vdd gerstrip_biasbank_copy
Xcopy3 iref3 gate vcas vdd gerstrip_biasbank_copy
Xcopy4 iref4 gate vcas vdd gerstrip_biasbank_copy
Xcopy5 iref5 gate vcas vdd gerstrip_biasbank_copy
Xcopy6 iref6 gate vcas vdd gerstrip_biasbank_copy
Xcopy7 iref7 gate vcas vdd gerstrip_biasbank_copy
Xcopy8 iref8 gate vcas vdd gerstrip_biasbank_copy
Xcopy9 iref9 gate vcas vdd gerstrip_biasbank_copy
Xcopy10 iref10 gate vcas vdd gerstrip_biasbank_copy
Xcopy11 iref11 gate vcas vdd gerstrip_biasbank_copy
Xcopy12 iref12 gate vcas vdd gerstrip_biasbank_copy
Xcopy13 iref13 gate vcas vdd gerstrip_biasbank_copy
Xcopy14 iref14 gate vcas vdd gerstrip_biasbank_copy
Xcopy15 iref15 gate vcas vdd gerstrip_biasbank_copy
Xcopy16 iref16 gate vcas vdd gerstrip_biasbank_copy
Xcopy17 iref17 gate vcas vdd gerstrip_biasbank_copy
Xcopy18 iref18 gate vcas vdd gerstrip_biasbank_copy
Xcopy19 iref19 gate vcas vdd gerstrip_biasbank_copy
Xcopy20 iref20 gate vcas vdd gerstrip_biasbank_copy
Xcopy21 iref21 gate vcas vdd gerstrip_biasbank_copy
Xcopy22 iref22 gate vcas vdd gerstrip_biasbank_copy
Xcopy23 iref23 gate vcas vdd gerstrip_biasbank_copy
Xcopy24 iref24 gate vcas vdd gerstrip_biasbank_copy
Xcopy25 iref25 gate vcas vdd gerstrip_biasbank_copy
Xcopy26 iref26 gate vcas vdd gerstrip_biasbank_copy
Xcopy27 iref27 gate vcas vdd gerstrip_biasbank_copy
Xcopy28 iref28 gate vcas vdd gerstrip_biasbank_copy
Xcopy29 iref29 gate vcas vdd gerstrip_biasbank_copy
Xcopy30 iref30 gate vcas vdd gerstrip_biasbank_copy
Xcopy31 iref31 gate vcas vdd gerstrip_biasbank_copy
Xcopy32 iref32 gate vcas vdd gerstrip_biasbank_copy
Xcopy33 iref33 gate vcas vdd gerstrip_biasbank_copy
Xcopy34 iref34 gate vcas vdd gerstrip_biasbank_copy
Xcopy35 iref35 gate vcas vdd gerstrip_biasbank_copy
Xcopy36 iref36 gate vcas vdd gerstrip_biasbank_copy
Xcopy37 iref37 gate vcas vdd gerstrip_biasbank_copy
Xcopy38 iref38 gate vcas vdd gerstrip_biasbank_copy
Xcopy39 iref39 gate vcas vdd gerstrip_biasbank_copy
Xcopy40 iref40 gate vcas vdd gerstrip_biasbank_copy
Xcopy41 iref41 gate vcas vdd gerstrip_biasbank_copy
Xcopy42 iref42 gate vcas vdd gerstrip_biasbank_copy
Xcopy43 iref43 gate vcas vdd gerstrip_biasbank_copy
Xcopy44 iref44 gate vcas vdd gerstrip_biasbank_copy
Xcopy45 iref45 gate vcas vdd gerstrip_biasbank_copy
Xcopy46 iref46 gate vcas vdd gerstrip_biasbank_copy
Xcopy47 iref47 gate vcas vdd gerstrip_biasbank_copy
Xcopy48 iref48 gate vcas vdd gerstrip_biasbank_copy
Xcopy49 iref49 gate vcas vdd gerstrip_biasbank_copy
Xcopy50 iref50 gate vcas vdd gerstrip_biasbank_copy
Xcopy51 iref51 gate vcas vdd gerstrip_biasbank_copy
Xcopy52 iref52 gate vcas vdd gerstrip_biasbank_copy
Xcopy53 iref53 gate vcas vdd gerstrip_biasbank_copy
Xcopy54 iref54 gate vcas vdd gerstrip_biasbank_copy
Xcopy55 iref55 gate vcas vdd gerstrip_biasbank_copy
Xcopy56 iref56 gate vcas vdd gerstrip_biasbank_copy
Xcopy57 iref57 gate vcas vdd gerstrip_biasbank_copy
Xcopy58 iref58 gate vcas vdd gerstrip_biasbank_copy
Xcopy59 iref59 gate vcas vdd gerstrip_biasbank_copy
Xcopy60 iref60 gate vcas vdd gerstrip_biasbank_copy
Xcopy61 iref61 gate vcas vdd gerstrip_biasbank_copy
Xcopy62 iref62 gate vcas vdd gerstrip_biasbank_copy
Xcopy63 iref63 gate vcas vdd gerstrip_biasbank_copy

.ends gerstrip_biasbank
