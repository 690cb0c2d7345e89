gerstrip bias bank copies
.include cells/gerstrip_biasbank.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

Xbank iref iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10 iref11 iref12 iref13 iref14 iref15 iref16 iref17 iref18 iref19 iref20 iref21 iref22 iref23 iref24 iref25 iref26 iref27 iref28 iref29 iref30 iref31 iref32 iref33 iref34 iref35 iref36 iref37 iref38 iref39 iref40 iref41 iref42 iref43 iref44 iref45 iref46 iref47 iref48 iref49 iref50 iref51 iref52 iref53 iref54 iref55 iref56 iref57 iref58 iref59 iref60 iref61 iref62 iref63
+ vdd 0 gerstrip_biasbank

* channel iref diodes, each behind a current probe
Vsense0 iref0 load0 0
XNload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense1 iref1 load1 0
XNload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense2 iref2 load2 0
XNload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense3 iref3 load3 0
XNload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense4 iref4 load4 0
XNload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense5 iref5 load5 0
XNload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense6 iref6 load6 0
XNload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense7 iref7 load7 0
XNload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense8 iref8 load8 0
XNload8 load8 load8 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense9 iref9 load9 0
XNload9 load9 load9 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense10 iref10 load10 0
XNload10 load10 load10 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense11 iref11 load11 0
XNload11 load11 load11 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense12 iref12 load12 0
XNload12 load12 load12 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense13 iref13 load13 0
XNload13 load13 load13 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense14 iref14 load14 0
XNload14 load14 load14 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense15 iref15 load15 0
XNload15 load15 load15 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense16 iref16 load16 0
XNload16 load16 load16 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense17 iref17 load17 0
XNload17 load17 load17 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense18 iref18 load18 0
XNload18 load18 load18 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense19 iref19 load19 0
XNload19 load19 load19 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense20 iref20 load20 0
XNload20 load20 load20 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense21 iref21 load21 0
XNload21 load21 load21 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense22 iref22 load22 0
XNload22 load22 load22 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense23 iref23 load23 0
XNload23 load23 load23 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense24 iref24 load24 0
XNload24 load24 load24 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense25 iref25 load25 0
XNload25 load25 load25 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense26 iref26 load26 0
XNload26 load26 load26 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense27 iref27 load27 0
XNload27 load27 load27 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense28 iref28 load28 0
XNload28 load28 load28 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense29 iref29 load29 0
XNload29 load29 load29 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense30 iref30 load30 0
XNload30 load30 load30 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense31 iref31 load31 0
XNload31 load31 load31 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense32 iref32 load32 0
XNload32 load32 load32 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense33 iref33 load33 0
XNload33 load33 load33 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense34 iref34 load34 0
XNload34 load34 load34 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense35 iref35 load35 0
XNload35 load35 load35 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense36 iref36 load36 0
XNload36 load36 load36 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense37 iref37 load37 0
XNload37 load37 load37 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense38 iref38 load38 0
XNload38 load38 load38 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense39 iref39 load39 0
XNload39 load39 load39 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense40 iref40 load40 0
XNload40 load40 load40 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense41 iref41 load41 0
XNload41 load41 load41 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense42 iref42 load42 0
XNload42 load42 load42 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense43 iref43 load43 0
XNload43 load43 load43 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense44 iref44 load44 0
XNload44 load44 load44 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense45 iref45 load45 0
XNload45 load45 load45 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense46 iref46 load46 0
XNload46 load46 load46 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense47 iref47 load47 0
XNload47 load47 load47 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense48 iref48 load48 0
XNload48 load48 load48 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense49 iref49 load49 0
XNload49 load49 load49 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense50 iref50 load50 0
XNload50 load50 load50 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense51 iref51 load51 0
XNload51 load51 load51 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense52 iref52 load52 0
XNload52 load52 load52 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense53 iref53 load53 0
XNload53 load53 load53 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense54 iref54 load54 0
XNload54 load54 load54 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense55 iref55 load55 0
XNload55 load55 load55 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense56 iref56 load56 0
XNload56 load56 load56 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense57 iref57 load57 0
XNload57 load57 load57 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense58 iref58 load58 0
XNload58 load58 load58 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense59 iref59 load59 0
XNload59 load59 load59 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense60 iref60 load60 0
XNload60 load60 load60 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense61 iref61 load61 0
XNload61 load61 load61 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense62 iref62 load62 0
XNload62 load62 load62 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vsense63 iref63 load63 0
XNload63 load63 load63 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
op

* gather the copies
let currents = vector(64)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let currents[$k] = i(vsense$k)
end

* mean and sample spread
let mean_a = mean(currents)
let spread = sqrt(mean((currents - mean_a)^2) * 64 / 63) / mean_a
let mean_ua = mean_a * 1e6
let copy_spread_pct = spread * 100
let least_ua = vecmin(currents) * 1e6
echo "mean_ua = $&mean_ua"
echo "least_ua = $&least_ua"
echo "copy_spread_pct = $&copy_spread_pct"
.endc
.end
