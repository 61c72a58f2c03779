* loop_break_none.spice    a bias cell whose amplifier input left ro
.subckt lna_bias VDD VSS EN VB1 VBA VBD VBF VBP
XMIA xa rt tl tl sg13_lv_pmos w=64u l=0.15u ng=8 m=1
.ends
