v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* lna_core.sch    noise-cancelling LNA core, CG input and CS auxiliary
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
L 4 -60 -110 1900 -110 {}
L 4 1940 -110 3900 -110 {}
L 4 -60 590 1900 590 {}
L 4 1940 590 3900 590 {}
L 4 -60 1530 1280 1530 {}
L 4 1940 1530 3900 1530 {}
L 4 -850 -110 -450 -110 {}
L 4 -850 -360 3900 -360 {}
T {Input stage (common gate)} -60 -150 0 0 0.6 0.6 {}
T {gm1' 14.6 mS at 1.16 mA (typ) sets
the match with R_B. Width kept low
for input capacitance.} 330 -34 0 0 0.25 0.25 {}
T {313 ohm. Gain to X, and R_L G_in
of the cancellation.} 890 -34 0 0 0.25 0.25 {}
T {305 ohm. DC return of RF_IN at
0.39 V (typ). Above 5 R_S for the
noise, below it for S11 at slow_hot.} 1510 -34 0 0 0.25 0.25 {}
T {Footer, 31 mV at 1.16 mA (typ).} 330 206 0 0 0.25 0.25 {}
T {9.4 pF as eight 28 um units within
the MIM plate limit. Holds the
common-gate gate at AC ground.} 890 206 0 0 0.25 0.25 {}
T {Driver (inverting common source)} 1940 -150 0 0 0.6 0.6 {}
T {0.49 pF coupling. Corner below
30 MHz with R_GX.} 2270 -34 0 0 0.25 0.25 {}
T {20 kohm gate bias. Noise
negligible above 0.5 GHz.} 2890 -34 0 0 0.25 0.25 {}
T {NMOS half of the R_GX bypass, at half
the first width to keep its junctions
off G4. Wake-up still settles.} 3570 -34 0 0 0.25 0.25 {}
T {Driver gm 12.8 mS at 2.29 mA (typ). Eight
3 um fingers: narrow for the X pole, and
under 0.6 mA a strip.} 2330 206 0 0 0.25 0.25 {}
T {About 118 ohm. A_D 1.0 with M4 and
R_S4, set by the cancellation.} 2890 206 0 0 0.25 0.25 {}
T {Driver header, 29 mV drop at typ.} 3570 206 0 0 0.25 0.25 {}
T {Auxiliary stage (common source)} -60 550 0 0 0.6 0.6 {}
T {4.9 pF as four 28.5 um units. Loses
0.8 dB against M2's gate, and keeps
its bottom plate off RF_IN for S11.} 270 666 0 0 0.25 0.25 {}
T {10 kohm gate bias. Noise
negligible above 0.5 GHz.} 890 666 0 0 0.25 0.25 {}
T {NMOS half of the R_GA bypass, at half
the first width to keep its junctions
off RF_IN. Wake-up still settles.} 1570 666 0 0 0.25 0.25 {}
T {48 fingers of 4 um, 4:1 with M3 in
one common-centroid array. High
current density for low input C.} 330 906 0 0 0.25 0.25 {}
T {Combiner (source follower)} 1940 550 0 0 0.6 0.6 {}
T {0.49 pF coupling. Corner below
30 MHz with R_GY.} 2270 666 0 0 0.25 0.25 {}
T {20 kohm gate bias. Noise
negligible above 0.5 GHz.} 2890 666 0 0 0.25 0.25 {}
T {4u PMOS SETTLE switch, as G3 sits
at VDD. Bypasses R_GY on wake-up.} 3570 666 0 0 0.25 0.25 {}
T {12 fingers of 4 um, 4:1 with M2.
gm3 15.6 mS at 1.97 mA (typ), set
by the replica through MQ.} 2330 906 0 0 0.25 0.25 {}
T {24 fingers of 4 um. Supplies 7.6 mA
of M2's current (typ). Wide enough
for VBP at 79 mV at slow_hot.} 2950 906 0 0 0.25 0.25 {}
T {Combiner header, 41 mV drop at
typ and 51 mV at slow_hot.} 3570 906 0 0 0.25 0.25 {}
T {20 kohm. With C_BP filters the
replica loop noise off the M5
gate.} 2270 1146 0 0 0.25 0.25 {}
T {NMOS half of the R_FP bypass, on
wake-up.} 2950 1146 0 0 0.25 0.25 {}
T {2.4 pF as two 28 um units. With R_FP filters the
replica loop noise off the M5
gate. Bottom plate on VDD, so the
substrate couples to the supply
and not to P5.} 3510 1146 0 0 0.25 0.25 {}
T {Control inverters} -60 1490 0 0 0.6 0.6 {}
T {ENB inverter. Speed is not
critical beside the wake-up time.} 330 1606 0 0 0.25 0.25 {}
T {ENB inverter, PMOS at twice the
NMOS width.} 950 1606 0 0 0.25 0.25 {}
T {SETTLEB inverter. Drives the PMOS
halves of the four bypasses.} 330 1846 0 0 0.25 0.25 {}
T {SETTLEB inverter, PMOS at twice
the NMOS width.} 950 1846 0 0 0.25 0.25 {}
T {Wire loads come from the extraction of layout/lna_core.tcl.} 1940 1900 0 0 0.4 0.4 {}
T {Ports} -850 -150 0 0 0.6 0.6 {}
T {lna_core    noise-cancelling LNA core} -850 -420 0 0 0.9 0.9 {}
N 100 -30 100 -50 {lab=X}
N 60 0 40 0 {lab=VB1}
N 100 30 100 50 {lab=RF_IN}
N 100 0 160 0 {lab=VSS}
N 700 -30 700 -50 {lab=VDD}
N 700 30 700 50 {lab=X}
N 1320 -30 1320 -50 {lab=RF_IN}
N 1320 30 1320 50 {lab=FB}
N 100 210 100 190 {lab=FB}
N 60 240 40 240 {lab=EN}
N 100 270 100 290 {lab=VSS}
N 100 240 160 240 {lab=VSS}
N 700 210 700 190 {lab=VB1}
N 700 270 700 290 {lab=VSS}
N 2080 -30 2080 -50 {lab=X}
N 2080 30 2080 50 {lab=G4}
N 2700 -30 2700 -50 {lab=G4}
N 2700 30 2700 50 {lab=VBD}
N 3340 -30 3340 -50 {lab=G4}
N 3300 0 3280 0 {lab=SETTLE}
N 3340 30 3340 50 {lab=VBD}
N 3340 0 3400 0 {lab=VSS}
N 2100 210 2100 190 {lab=Y}
N 2060 240 2040 240 {lab=G4}
N 2100 270 2100 290 {lab=VSS}
N 2100 240 2160 240 {lab=VSS}
N 2700 210 2700 190 {lab=HD}
N 2700 270 2700 290 {lab=Y}
N 3340 270 3340 290 {lab=HD}
N 3300 240 3280 240 {lab=ENB}
N 3340 210 3340 190 {lab=VDD}
N 3340 240 3400 240 {lab=VDD}
N 80 670 80 650 {lab=RF_IN}
N 80 730 80 750 {lab=G2}
N 700 670 700 650 {lab=G2}
N 700 730 700 750 {lab=VBA}
N 1340 670 1340 650 {lab=G2}
N 1300 700 1280 700 {lab=SETTLE}
N 1340 730 1340 750 {lab=VBA}
N 1340 700 1400 700 {lab=VSS}
N 100 910 100 890 {lab=RF_OUT}
N 60 940 40 940 {lab=G2}
N 100 970 100 990 {lab=VSS}
N 100 940 160 940 {lab=VSS}
N 2080 670 2080 650 {lab=Y}
N 2080 730 2080 750 {lab=G3}
N 2700 670 2700 650 {lab=G3}
N 2700 730 2700 750 {lab=VBF}
N 3340 730 3340 750 {lab=G3}
N 3300 700 3280 700 {lab=SETTLEB}
N 3340 670 3340 650 {lab=VBF}
N 3340 700 3400 700 {lab=VDD}
N 2100 910 2100 890 {lab=HF}
N 2060 940 2040 940 {lab=G3}
N 2100 970 2100 990 {lab=RF_OUT}
N 2100 940 2160 940 {lab=VSS}
N 2720 970 2720 990 {lab=RF_OUT}
N 2680 940 2660 940 {lab=P5}
N 2720 910 2720 890 {lab=HF}
N 2720 940 2780 940 {lab=VDD}
N 3340 970 3340 990 {lab=HF}
N 3300 940 3280 940 {lab=ENB}
N 3340 910 3340 890 {lab=VDD}
N 3340 940 3400 940 {lab=VDD}
N 2080 1150 2080 1130 {lab=VBP}
N 2080 1210 2080 1230 {lab=P5}
N 2720 1150 2720 1130 {lab=P5}
N 2680 1180 2660 1180 {lab=SETTLE}
N 2720 1210 2720 1230 {lab=VBP}
N 2720 1180 2780 1180 {lab=VSS}
N 3320 1150 3320 1130 {lab=P5}
N 3320 1210 3320 1230 {lab=VDD}
N 100 1610 100 1590 {lab=ENB}
N 60 1640 40 1640 {lab=EN}
N 100 1670 100 1690 {lab=VSS}
N 100 1640 160 1640 {lab=VSS}
N 720 1670 720 1690 {lab=ENB}
N 680 1640 660 1640 {lab=EN}
N 720 1610 720 1590 {lab=VDD}
N 720 1640 780 1640 {lab=VDD}
N 100 1850 100 1830 {lab=SETTLEB}
N 60 1880 40 1880 {lab=SETTLE}
N 100 1910 100 1930 {lab=VSS}
N 100 1880 160 1880 {lab=VSS}
N 720 1910 720 1930 {lab=SETTLEB}
N 680 1880 660 1880 {lab=SETTLE}
N 720 1850 720 1830 {lab=VDD}
N 720 1880 780 1880 {lab=VDD}
C {iopin.sym} -700 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 80 0 0 {name=p3 lab=RF_IN}
C {opin.sym} -700 120 0 0 {name=p4 lab=RF_OUT}
C {ipin.sym} -700 160 0 0 {name=p5 lab=EN}
C {ipin.sym} -700 200 0 0 {name=p6 lab=SETTLE}
C {ipin.sym} -700 240 0 0 {name=p7 lab=VB1}
C {ipin.sym} -700 280 0 0 {name=p8 lab=VBA}
C {ipin.sym} -700 320 0 0 {name=p9 lab=VBD}
C {ipin.sym} -700 360 0 0 {name=p10 lab=VBF}
C {ipin.sym} -700 400 0 0 {name=p11 lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=M1
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RL
w=2e-6
l=2.15e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=RB
w=2e-6
l=2.1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 240 0 0 {name=MFB
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 240 0 0 {name=CB1[7:0]
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CX
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=RGX
w=0.5e-6
l=40e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 0 0 0 {name=SX
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 240 0 0 {name=M4
l=0.13u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 240 0 0 {name=RD
w=8e-6
l=3.45e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 240 0 0 {name=MHD
l=0.13u
w=160u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 700 0 0 {name=CA[3:0]
model=cap_cmim
w=28.5e-6
l=28.5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 700 0 0 {name=RGA
w=0.5e-6
l=20e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 700 0 0 {name=SA
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 940 0 0 {name=M2
l=0.13u
w=192u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2080 700 0 0 {name=CY
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 700 0 0 {name=RGY
w=0.5e-6
l=40e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 700 0 0 {name=SY
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 940 0 0 {name=M3
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 940 0 0 {name=M5
l=0.13u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 940 0 0 {name=MHF
l=0.13u
w=480u
ng=96
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2080 1180 0 0 {name=RFP
w=0.5e-6
l=40e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value="expr(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1180 0 0 {name=SP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3320 1180 0 0 {name=CBP[1:0]
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1640 0 0 {name=IEN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1640 0 0 {name=IEP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1880 0 0 {name=ISN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1880 0 0 {name=ISP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 100 -50 0 1 {name=l1 lab=X}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=VB1}
C {lab_pin.sym} 100 50 0 1 {name=l3 lab=RF_IN}
C {lab_pin.sym} 160 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 700 -50 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 700 50 0 0 {name=l6 lab=X}
C {lab_pin.sym} 1320 -50 0 0 {name=l7 lab=RF_IN}
C {lab_pin.sym} 1320 50 0 0 {name=l8 lab=FB}
C {lab_pin.sym} 100 190 0 1 {name=l9 lab=FB}
C {lab_pin.sym} 40 240 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 100 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 160 240 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 700 190 0 0 {name=l13 lab=VB1}
C {lab_pin.sym} 700 290 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 2080 -50 0 0 {name=l15 lab=X}
C {lab_pin.sym} 2080 50 0 0 {name=l16 lab=G4}
C {lab_pin.sym} 2700 -50 0 0 {name=l17 lab=G4}
C {lab_pin.sym} 2700 50 0 0 {name=l18 lab=VBD}
C {lab_pin.sym} 3340 -50 0 1 {name=l19 lab=G4}
C {lab_pin.sym} 3280 0 0 0 {name=l20 lab=SETTLE}
C {lab_pin.sym} 3340 50 0 1 {name=l21 lab=VBD}
C {lab_pin.sym} 3400 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2100 190 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 2040 240 0 0 {name=l24 lab=G4}
C {lab_pin.sym} 2100 290 0 1 {name=l25 lab=S4}
C {lab_pin.sym} 2160 240 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2700 190 0 0 {name=l27 lab=HD}
C {lab_pin.sym} 2700 290 0 0 {name=l28 lab=Y}
C {lab_pin.sym} 3340 290 0 1 {name=l29 lab=HD}
C {lab_pin.sym} 3280 240 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 3340 190 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 3400 240 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 80 650 0 0 {name=l33 lab=RF_IN}
C {lab_pin.sym} 80 750 0 0 {name=l34 lab=G2}
C {lab_pin.sym} 700 650 0 0 {name=l35 lab=G2}
C {lab_pin.sym} 700 750 0 0 {name=l36 lab=VBA}
C {lab_pin.sym} 1340 650 0 1 {name=l37 lab=G2}
C {lab_pin.sym} 1280 700 0 0 {name=l38 lab=SETTLE}
C {lab_pin.sym} 1340 750 0 1 {name=l39 lab=VBA}
C {lab_pin.sym} 1400 700 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 100 890 0 1 {name=l41 lab=RF_OUT}
C {lab_pin.sym} 40 940 0 0 {name=l42 lab=G2}
C {lab_pin.sym} 100 990 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 160 940 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2080 650 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 2080 750 0 0 {name=l46 lab=G3}
C {lab_pin.sym} 2700 650 0 0 {name=l47 lab=G3}
C {lab_pin.sym} 2700 750 0 0 {name=l48 lab=VBF}
C {lab_pin.sym} 3340 750 0 1 {name=l49 lab=G3}
C {lab_pin.sym} 3280 700 0 0 {name=l50 lab=SETTLEB}
C {lab_pin.sym} 3340 650 0 1 {name=l51 lab=VBF}
C {lab_pin.sym} 3400 700 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2100 890 0 1 {name=l53 lab=HF}
C {lab_pin.sym} 2040 940 0 0 {name=l54 lab=G3}
C {lab_pin.sym} 2100 990 0 1 {name=l55 lab=RF_OUT}
C {lab_pin.sym} 2160 940 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2720 990 0 1 {name=l57 lab=RF_OUT}
C {lab_pin.sym} 2660 940 0 0 {name=l58 lab=P5}
C {lab_pin.sym} 2720 890 0 1 {name=l59 lab=HF}
C {lab_pin.sym} 2780 940 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 3340 990 0 1 {name=l61 lab=HF}
C {lab_pin.sym} 3280 940 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 3340 890 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 3400 940 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2080 1130 0 0 {name=l65 lab=VBP}
C {lab_pin.sym} 2080 1230 0 0 {name=l66 lab=P5}
C {lab_pin.sym} 2720 1130 0 1 {name=l67 lab=P5}
C {lab_pin.sym} 2660 1180 0 0 {name=l68 lab=SETTLE}
C {lab_pin.sym} 2720 1230 0 1 {name=l69 lab=VBP}
C {lab_pin.sym} 2780 1180 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 3320 1130 0 0 {name=l71 lab=P5}
C {lab_pin.sym} 3320 1230 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 100 1590 0 1 {name=l73 lab=ENB}
C {lab_pin.sym} 40 1640 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 100 1690 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 160 1640 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 720 1690 0 1 {name=l77 lab=ENB}
C {lab_pin.sym} 660 1640 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 720 1590 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 780 1640 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 100 1830 0 1 {name=l81 lab=SETTLEB}
C {lab_pin.sym} 40 1880 0 0 {name=l82 lab=SETTLE}
C {lab_pin.sym} 100 1930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 160 1880 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 720 1930 0 1 {name=l85 lab=SETTLEB}
C {lab_pin.sym} 660 1880 0 0 {name=l86 lab=SETTLE}
C {lab_pin.sym} 720 1830 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 780 1880 0 1 {name=l88 lab=VDD}
T {SETTLE bypass, PMOS halves} -60 2400 0 0 0.6 0.6 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2650 0 0 {name=SAP
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 100 2620 100 2600 {lab=G2}
C {lab_pin.sym} 100 2600 0 1 {name=l_SAP_g2 lab=G2}
N 100 2680 100 2700 {lab=VBA}
C {lab_pin.sym} 100 2700 0 1 {name=l_SAP_vba lab=VBA}
N 60 2650 40 2650 {lab=SETTLEB}
C {lab_pin.sym} 40 2650 0 0 {name=l_SAP_settleb lab=SETTLEB}
N 100 2650 160 2650 {lab=VDD}
C {lab_pin.sym} 160 2650 0 1 {name=l_SAP_vdd lab=VDD}
T {PMOS half of the R_GA bypass.
Carries the gate near 0.6 V where
the NMOS half is weak at ss and cold.} 330 2616 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2650 0 0 {name=SXP
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1340 2620 1340 2600 {lab=G4}
C {lab_pin.sym} 1340 2600 0 1 {name=l_SXP_g4 lab=G4}
N 1340 2680 1340 2700 {lab=VBD}
C {lab_pin.sym} 1340 2700 0 1 {name=l_SXP_vbd lab=VBD}
N 1300 2650 1280 2650 {lab=SETTLEB}
C {lab_pin.sym} 1280 2650 0 0 {name=l_SXP_settleb lab=SETTLEB}
N 1340 2650 1400 2650 {lab=VDD}
C {lab_pin.sym} 1400 2650 0 1 {name=l_SXP_vdd lab=VDD}
T {PMOS half of the R_GX bypass.
Half of SAP, as C_X is a tenth
of C_A.} 1570 2616 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 2650 0 0 {name=SPP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 2580 2620 2580 2600 {lab=P5}
C {lab_pin.sym} 2580 2600 0 1 {name=l_SPP_p5 lab=P5}
N 2580 2680 2580 2700 {lab=VBP}
C {lab_pin.sym} 2580 2700 0 1 {name=l_SPP_vbp lab=VBP}
N 2540 2650 2520 2650 {lab=SETTLEB}
C {lab_pin.sym} 2520 2650 0 0 {name=l_SPP_settleb lab=SETTLEB}
N 2580 2650 2640 2650 {lab=VDD}
N 2040 1610 2040 1590 {lab=VDD}
N 2000 1640 1980 1640 {lab=EN}
N 2040 1670 2040 1690 {lab=HD}
N 2040 1640 2100 1640 {lab=VDD}
N 2760 1610 2760 1590 {lab=FB}
N 2720 1640 2700 1640 {lab=ENB}
N 2760 1670 2760 1690 {lab=VSS}
N 2760 1640 2820 1640 {lab=VSS}
C {lab_pin.sym} 2640 2650 0 1 {name=l_SPP_vdd lab=VDD}
T {PMOS half of the R_FP bypass.
Passes VBP while it is still near
VDD early in wake-up.} 2810 2616 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 460 0 0 {name=RS4
w=8e-6
l=0.92e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 430 0 1 {name=l900 lab=S4}
C {lab_pin.sym} 2400 490 0 1 {name=l901 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2700 460 0 0 {name=CS4
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2700 430 0 1 {name=l902 lab=S4}
C {lab_pin.sym} 2700 490 0 1 {name=l903 lab=VSS}
T {36 ohm. Degenerates M4 to a third
at low frequency.} 2470 440 0 0 0.25 0.25 {}
T {1.4 pF, one 30 um unit drawn beside M4,
lifts A_D above 3 GHz against the X pole,
for the flatness and the cancellation.} 2770 440 0 0 0.25 0.25 {}
T {Power-down clamps} 1940 1490 0 0 0.6 0.6 {}
T {Holds HD at VDD in power-down, so
R_D and Y have a DC path. HD already
floats within 14 mV of VDD there,
so it adds no leakage.} 2170 1606 0 0 0.25 0.25 {}
T {Holds FB at VSS in power-down, so
R_B and RF_IN have a DC path. Costs
about 0.21 uA at fast_hot, as M1
then sees its gate at its source.} 2890 1606 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1640 0 0 {name=CLD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2040 1590 0 1 {name=l910 lab=VDD}
C {lab_pin.sym} 1980 1640 0 0 {name=l911 lab=EN}
C {lab_pin.sym} 2040 1690 0 1 {name=l912 lab=HD}
C {lab_pin.sym} 2100 1640 0 1 {name=l913 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1640 0 0 {name=CLB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2760 1590 0 1 {name=l920 lab=FB}
C {lab_pin.sym} 2700 1640 0 0 {name=l921 lab=ENB}
C {lab_pin.sym} 2760 1690 0 1 {name=l922 lab=VSS}
C {lab_pin.sym} 2820 1640 0 1 {name=l923 lab=VSS}
