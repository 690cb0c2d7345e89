gerstrip linearity charges, cut from benches/linearity.sp
.control
compose charges values 0.5f 1f 2f 4f 8f
.endc
.end
