* gerstrip three abutted channels

* The middle channel is mirrored, so each pair of neighbours shares its rails.
.subckt gerstrip_array3
+ in_0 cal_0 out_0 trim3_0 trim2_0 trim1_0 trim0_0 iref_0 ithr_0
+ in_1 cal_1 out_1 trim3_1 trim2_1 trim1_1 trim0_1 iref_1 ithr_1
+ in_2 cal_2 out_2 trim3_2 trim2_2 trim1_2 trim0_2 iref_2 ithr_2
+ vdd vss
Xc0 in_0 cal_0 out_0 trim3_0 trim2_0 trim1_0 trim0_0 iref_0 ithr_0 vdd vss gerstrip_channel
Xc1 in_1 cal_1 out_1 trim3_1 trim2_1 trim1_1 trim0_1 iref_1 ithr_1 vdd vss gerstrip_channel
Xc2 in_2 cal_2 out_2 trim3_2 trim2_2 trim1_2 trim0_2 iref_2 ithr_2 vdd vss gerstrip_channel
.ends gerstrip_array3
