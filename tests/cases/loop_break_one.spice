* loop_break_one.spice    a bias cell with one amplifier input on ro
.subckt lna_core VDD VSS
XMIA xa ro tl tl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt lna_bias VDD VSS EN VB1 VBA VBD VBF VBP
XMIA xa ro tl tl sg13_lv_pmos w=64u l=0.15u ng=8 m=1
XMIB xb b2 tl tl sg13_lv_pmos w=64u l=0.15u ng=8 m=1
.ends
