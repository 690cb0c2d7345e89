* datasheet area case

.subckt unit a b vss
XP a b vss vss sky130_fd_pr__pfet_01v8 w=1 l=1 nf=2
.ends unit

.subckt block in out vss
XN out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
+ m=3
XC out vss sky130_fd_pr__cap_mim_m3_1 w=4 l=5
XR in out vss sky130_fd_pr__res_high_po w=0.35 l=10 $ heads count too
Xu in out vss unit m=2
.ends block

.subckt varactor a b
XV a b sky130_fd_pr__cap_var_lvt w=5 l=5
.ends varactor
