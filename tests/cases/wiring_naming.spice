* Inner nets named by connection from the ports A, B and VSS: the gate net
* comes from the resistor to A, the drain net from the MOS fingers. Magic's
* names of unlabelled nets end in #.
* expect G a_10_20#
* expect D a_30_40#
.subckt schematic A B VSS
XM1 D G VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XR1 A G VSS rppd w=1e-6 l=2e-6 m=1 b=0
XR2 D B VSS rppd w=1e-6 l=4e-6 m=1 b=0
.ends
.subckt drawn A B VSS
X0 a_30_40#.t0 a_10_20#.t0 VSS.t0 VSS.t1 sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=4u l=0.13u
X1 VSS.t0 a_10_20#.t1 a_30_40#.t1 VSS.t1 sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=4u l=0.13u
X2 VSS.t2 VSS.t3 VSS.t4 VSS.t1 sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=4u l=0.13u
X3 a_10_20#.t2 A.t0 VSS.t5 rppd l=2u w=1u
X4 B.t0 a_30_40#.t2 VSS.t6 rppd l=4u w=1u
.ends
