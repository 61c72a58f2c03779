* loop_break_two.spice    a bias cell with two devices of the input's name
.subckt lna_bias VDD VSS EN VB1 VBA VBD VBF VBP
XMIA xa ro tl tl sg13_lv_pmos w=64u l=0.15u ng=8 m=1
XMIA xa ro tl tl sg13_lv_pmos w=64u l=0.15u ng=8 m=1
.ends
