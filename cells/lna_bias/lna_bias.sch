v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
lna_bias.sch    constant-gm bias, start-up and replica loop
================================================================} -40 -420 0 0 0.5 0.5 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=EN}
C {opin.sym} 0 -110 0 0 {name=p4 lab=VB1}
C {opin.sym} 0 -80 0 0 {name=p5 lab=VBA}
C {opin.sym} 0 -50 0 0 {name=p6 lab=VBD}
C {opin.sym} 0 -20 0 0 {name=p7 lab=VBF}
C {opin.sym} 0 10 0 0 {name=p8 lab=VBP}
T {----------------------------------------
Control
----------------------------------------} -40 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MENP
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {drives about 2 pF of header gates in 1 ns} 90 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MENN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 170 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half of MENP, mobility ratio} 610 180 0 0 0.25 0.25 {}
T {----------------------------------------
Constant-gm reference
----------------------------------------} -40 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MHA
l=0.13u
w=25u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l9 sig_type=std_logic lab=ha}
C {lab_pin.sym} -20 720 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 690 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 720 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {0.5 um per uA, about 5 mV drop} 90 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MPA
l=1u
w=8.7u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 750 0 1 {name=l13 sig_type=std_logic lab=an}
C {lab_pin.sym} 500 720 0 0 {name=l14 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 690 0 1 {name=l15 sig_type=std_logic lab=ha}
C {lab_pin.sym} 540 720 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {long L for matching, carries I_REF} 610 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=MSA
l=0.13u
w=25u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 750 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 720 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 690 0 1 {name=l19 sig_type=std_logic lab=an}
C {lab_pin.sym} 1060 720 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {second cut, MPA stays saturated} 1130 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=MNA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 690 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1540 720 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1580 750 0 1 {name=l23 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1580 720 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {unit device, K = 4 against MNB} 1650 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 720 0 0 {name=MFA
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 690 0 1 {name=l25 sig_type=std_logic lab=fa}
C {lab_pin.sym} 2060 720 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 750 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 720 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {same as MFS, footer drops cancel} 2170 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 720 0 0 {name=MHB
l=0.13u
w=25u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 750 0 1 {name=l29 sig_type=std_logic lab=hb}
C {lab_pin.sym} 2580 720 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2620 690 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 720 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {same density as every header} 2690 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MPB
l=1u
w=8.7u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 1 {name=l33 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 980 0 0 {name=l34 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 950 0 1 {name=l35 sig_type=std_logic lab=hb}
C {lab_pin.sym} 20 980 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {long L for matching, drives the vp line} 90 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=MNB
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 950 0 1 {name=l37 sig_type=std_logic lab=vp}
C {lab_pin.sym} 500 980 0 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 1010 0 1 {name=l39 sig_type=std_logic lab=rs}
C {lab_pin.sym} 540 980 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {four times MNA} 610 960 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 980 0 0 {name=RS
w=1e-6
l=8.53e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 950 3 0 {name=l41 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1040 1010 1 0 {name=l42 sig_type=std_logic lab=fs}
T {2.23 kohm sets I_REF at 59 uA (typ)} 1130 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 980 0 0 {name=MFS
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 950 0 1 {name=l43 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1540 980 0 0 {name=l44 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1580 1010 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 980 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {same as MFA, footer drops cancel} 1650 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 980 0 0 {name=MUP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1010 0 1 {name=l47 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2060 980 0 0 {name=l48 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 950 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 980 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {holds vp at VDD, mirrors off behind headers} 2170 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 980 0 0 {name=MDN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 950 0 1 {name=l51 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2580 980 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2620 1010 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 980 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {holds n1 at VSS, no load} 2690 960 0 0 0.25 0.25 {}
T {----------------------------------------
Start-up
----------------------------------------} -40 1350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l55 sig_type=std_logic lab=sw}
C {lab_pin.sym} -20 1500 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1470 0 1 {name=l57 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1500 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {cuts the sense path in power-down} 90 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1500 0 0 {name=MSV
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1530 0 1 {name=l59 sig_type=std_logic lab=su}
C {lab_pin.sym} 500 1500 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 1470 0 1 {name=l61 sig_type=std_logic lab=sw}
C {lab_pin.sym} 540 1500 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {second cut of the sense path} 610 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1500 0 0 {name=MSU
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1530 0 1 {name=l63 sig_type=std_logic lab=st}
C {lab_pin.sym} 1020 1500 0 0 {name=l64 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 1470 0 1 {name=l65 sig_type=std_logic lab=su}
C {lab_pin.sym} 1060 1500 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {weak pull-up, off once vp - n1 < 0.2 V} 1130 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=MSD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1470 0 1 {name=l67 sig_type=std_logic lab=st}
C {lab_pin.sym} 1540 1500 0 0 {name=l68 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1580 1530 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1500 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {wins over MSU once n1 rises} 1650 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1500 0 0 {name=MSZ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1470 0 1 {name=l71 sig_type=std_logic lab=st}
C {lab_pin.sym} 2060 1500 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2100 1530 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1500 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {holds st low in power-down} 2170 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1500 0 0 {name=MSK
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 1470 0 1 {name=l75 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2580 1500 0 0 {name=l76 sig_type=std_logic lab=st}
C {lab_pin.sym} 2620 1530 0 1 {name=l77 sig_type=std_logic lab=kf}
C {lab_pin.sym} 2620 1500 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {kick, self-limits vp near one Vt} 2690 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MSF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1730 0 1 {name=l79 sig_type=std_logic lab=kf}
C {lab_pin.sym} -20 1760 0 0 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1790 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1760 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {second cut of the kick path} 90 1740 0 0 0.25 0.25 {}
T {----------------------------------------
VB1 replica
----------------------------------------} -40 2130 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=MH1
l=0.13u
w=150u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2310 0 1 {name=l83 sig_type=std_logic lab=h1}
C {lab_pin.sym} -20 2280 0 0 {name=l84 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 2250 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2280 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {0.5 um per uA, keeps MP1 triode state} 90 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2280 0 0 {name=MP1
l=1u
w=50u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 2310 0 1 {name=l87 sig_type=std_logic lab=a1}
C {lab_pin.sym} 500 2280 0 0 {name=l88 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 2250 0 1 {name=l89 sig_type=std_logic lab=h1}
C {lab_pin.sym} 540 2280 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {I1/4.2 (276 uA at typ), charges C_B1 fast} 610 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2280 0 0 {name=MS1
l=0.13u
w=150u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 2310 0 1 {name=l91 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1020 2280 0 0 {name=l92 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 2250 0 1 {name=l93 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1060 2280 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {second cut, same drop as MH1} 1130 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2280 0 0 {name=MR1
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 2250 0 1 {name=l95 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1540 2280 0 0 {name=l96 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1580 2310 0 1 {name=l97 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1580 2280 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {M1/4 at its 5 um finger} 1650 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 2280 0 0 {name=RB1
w=2.5e-6
l=12.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 2250 3 0 {name=l99 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2080 2310 1 0 {name=l100 sig_type=std_logic lab=f1}
T {4.3 R_B, so I1 is 4.2 I_MP1 and VB1
stays 0.17 V under VDD at slow_hot} 2170 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2280 0 0 {name=MF1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 2250 0 1 {name=l101 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2580 2280 0 0 {name=l102 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2620 2310 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 2280 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MFB/4, replica of the footer drop} 2690 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2540 0 0 {name=MZ1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2510 0 1 {name=l105 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -20 2540 0 0 {name=l106 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 2570 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2540 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {VB1 to VSS in power-down} 90 2520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2540 0 0 {name=MZB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2510 0 1 {name=l940 sig_type=std_logic lab=f1}
C {lab_pin.sym} 500 2540 0 0 {name=l941 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 2570 0 1 {name=l942 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2540 0 1 {name=l943 sig_type=std_logic lab=VSS}
T {RB1 string to VSS in power-down, MZ1 size} 610 2520 0 0 0.25 0.25 {}
T {----------------------------------------
VBD replica
----------------------------------------} -40 2910 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3060 0 0 {name=MH4
l=0.13u
w=96u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3090 0 1 {name=l109 sig_type=std_logic lab=h4}
C {lab_pin.sym} -20 3060 0 0 {name=l110 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 3030 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3060 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {0.5 um per uA} 90 3040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3060 0 0 {name=MP4
l=1u
w=29u
ng=7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 3090 0 1 {name=l113 sig_type=std_logic lab=a4}
C {lab_pin.sym} 500 3060 0 0 {name=l114 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 3030 0 1 {name=l115 sig_type=std_logic lab=h4}
C {lab_pin.sym} 540 3060 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {three times the reference, I4/12.4
(185 uA at typ), sets A_D} 610 3040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3060 0 0 {name=MS4
l=0.13u
w=96u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 3090 0 1 {name=l117 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1020 3060 0 0 {name=l118 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 3030 0 1 {name=l119 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1060 3060 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {second cut above the diode, DIBL-free} 1130 3040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3060 0 0 {name=MR4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 3030 0 1 {name=l121 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1540 3060 0 0 {name=l122 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1580 3090 0 1 {name=l123 sig_type=std_logic lab=s4r}
C {lab_pin.sym} 1580 3060 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {M4/12 diode, two thirds of its 3 um finger} 1650 3040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3060 0 0 {name=MZ4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 3030 0 1 {name=l125 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2060 3060 0 0 {name=l126 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2100 3090 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 3060 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {VBD to VSS in power-down} 2170 3040 0 0 0.25 0.25 {}
T {----------------------------------------
VBA wide-swing replica
----------------------------------------} -40 3430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3580 0 0 {name=MH2
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3610 0 1 {name=l129 sig_type=std_logic lab=h2}
C {lab_pin.sym} -20 3580 0 0 {name=l130 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 3550 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3580 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {0.5 um per uA} 90 3560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3580 0 0 {name=MP2
l=1u
w=40.3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 3610 0 1 {name=l133 sig_type=std_logic lab=a2}
C {lab_pin.sym} 500 3580 0 0 {name=l134 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 3550 0 1 {name=l135 sig_type=std_logic lab=h2}
C {lab_pin.sym} 540 3580 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {I2/40 (232 uA at typ)} 610 3560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3580 0 0 {name=MS2
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 3610 0 1 {name=l137 sig_type=std_logic lab=VBA}
C {lab_pin.sym} 1020 3580 0 0 {name=l138 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 3550 0 1 {name=l139 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1060 3580 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {second cut above the diode} 1130 3560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3580 0 0 {name=MC
l=0.13u
w=5.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 3550 0 1 {name=l141 sig_type=std_logic lab=VBA}
C {lab_pin.sym} 1540 3580 0 0 {name=l142 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1580 3610 0 1 {name=l143 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 3580 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {follower at M3 density, gate on VBF} 1650 3560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3580 0 0 {name=MR2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 3550 0 1 {name=l145 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2060 3580 0 0 {name=l146 sig_type=std_logic lab=VBA}
C {lab_pin.sym} 2100 3610 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 3580 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {M2/40, drain held near the RF_OUT
level by MC} 2170 3560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3580 0 0 {name=MZ2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 3550 0 1 {name=l149 sig_type=std_logic lab=VBA}
C {lab_pin.sym} 2580 3580 0 0 {name=l150 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2620 3610 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 3580 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {VBA to VSS in power-down} 2690 3560 0 0 0.25 0.25 {}
T {----------------------------------------
VBF switch
----------------------------------------} -40 3950 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4100 0 0 {name=MPF
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4130 0 1 {name=l153 sig_type=std_logic lab=VBF}
C {lab_pin.sym} -20 4100 0 0 {name=l154 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 4070 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4100 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {VBF at VDD, about 1 kohm} 90 4080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4100 0 0 {name=MNF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 4070 0 1 {name=l157 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 500 4100 0 0 {name=l158 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 4130 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 4100 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {VBF to VSS in power-down} 610 4080 0 0 0.25 0.25 {}
T {----------------------------------------
RF_OUT level
----------------------------------------} -40 4200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=MPQ
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4270 0 1 {name=l900 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4300 0 0 {name=l901 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 4330 0 1 {name=l902 sig_type=std_logic lab=vq}
C {lab_pin.sym} 20 4300 0 1 {name=l903 sig_type=std_logic lab=VDD}
T {switch, 11 mV at typ} 90 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4300 0 0 {name=MQ
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 4270 0 1 {name=l904 sig_type=std_logic lab=vq}
C {lab_pin.sym} 500 4300 0 0 {name=l905 sig_type=std_logic lab=vq}
C {lab_pin.sym} 540 4330 0 1 {name=l906 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 4300 0 1 {name=l907 sig_type=std_logic lab=VSS}
T {M3 unit finger as a diode from VDD:
the loop holds ro and RF_OUT at q, so
M3 runs at 12 times the MO3 current} 610 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4300 0 0 {name=MQS
l=1u
w=8.1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 4270 0 1 {name=l908 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 4300 0 0 {name=l909 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 4330 0 1 {name=l910 sig_type=std_logic lab=fq}
C {lab_pin.sym} 1060 4300 0 1 {name=l911 sig_type=std_logic lab=VSS}
T {twice MNA, 107 uA at typ} 1130 4280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4300 0 0 {name=MFQ
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 4270 0 1 {name=l912 sig_type=std_logic lab=fq}
C {lab_pin.sym} 1540 4300 0 0 {name=l913 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1580 4330 0 1 {name=l914 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 4300 0 1 {name=l915 sig_type=std_logic lab=VSS}
T {footer} 1650 4280 0 0 0.25 0.25 {}
T {----------------------------------------
Output-branch replica
----------------------------------------} -40 4470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4620 0 0 {name=MHO
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 4650 0 1 {name=l161 sig_type=std_logic lab=hf}
C {lab_pin.sym} -20 4620 0 0 {name=l162 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 4590 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4620 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {MHF/12, the same header drop} 90 4600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4620 0 0 {name=MO5
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 4650 0 1 {name=l165 sig_type=std_logic lab=ro}
C {lab_pin.sym} 500 4620 0 0 {name=l166 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 4590 0 1 {name=l167 sig_type=std_logic lab=hf}
C {lab_pin.sym} 540 4620 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {M5/12, two of its 3.5 um fingers} 610 4600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4620 0 0 {name=MO3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 4590 0 1 {name=l169 sig_type=std_logic lab=hf}
C {lab_pin.sym} 1020 4620 0 0 {name=l170 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1060 4650 0 1 {name=l171 sig_type=std_logic lab=ro}
C {lab_pin.sym} 1060 4620 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {M3/12, one of its 4 um fingers} 1130 4600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4620 0 0 {name=MO2
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 4590 0 1 {name=l173 sig_type=std_logic lab=ro}
C {lab_pin.sym} 1540 4620 0 0 {name=l174 sig_type=std_logic lab=VBA}
C {lab_pin.sym} 1580 4650 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 4620 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {M2/12, four of its 4 um fingers} 1650 4600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2080 4620 0 0 {name=ROA[4:0]
w=1e-6
l=3.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2080 4590 3 0 {name=l177 sig_type=std_logic lab=ro,ra[3:0]}
C {lab_pin.sym} 2080 4650 1 0 {name=l178 sig_type=std_logic lab=ra[3:0],rt}
T {5 of the 12 mixer resistors in series,
the cascode tap rt at 7/12 of ro} 2170 4600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 4620 0 0 {name=ROB[6:0]
w=1e-6
l=3.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 4590 3 0 {name=l179 sig_type=std_logic lab=rt,rb[5:0]}
C {lab_pin.sym} 2600 4650 1 0 {name=l180 sig_type=std_logic lab=rb[5:0],fo}
T {12 kohm, tap rt at 0.6 of ro} 2690 4600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4880 0 0 {name=MFO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4850 0 1 {name=l181 sig_type=std_logic lab=fo}
C {lab_pin.sym} -20 4880 0 0 {name=l182 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 4910 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4880 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {cuts the mixer replica, 13 mV drop at typ} 90 4860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4880 0 0 {name=MZO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 4850 0 1 {name=l944 sig_type=std_logic lab=fo}
C {lab_pin.sym} 500 4880 0 0 {name=l945 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 4910 0 1 {name=l946 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 4880 0 1 {name=l947 sig_type=std_logic lab=VSS}
T {ROA, ROB string to VSS in power-down, MZ1 size} 610 4860 0 0 0.25 0.25 {}
T {----------------------------------------
VBP amplifier
----------------------------------------} -40 5250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5400 0 0 {name=MHL
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 5430 0 1 {name=l185 sig_type=std_logic lab=hl}
C {lab_pin.sym} -20 5400 0 0 {name=l186 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 5370 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 5400 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {0.5 um per uA} 90 5380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5400 0 0 {name=MPL
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 5430 0 1 {name=l189 sig_type=std_logic lab=vl}
C {lab_pin.sym} 500 5400 0 0 {name=l190 sig_type=std_logic lab=vl}
C {lab_pin.sym} 540 5370 0 1 {name=l191 sig_type=std_logic lab=hl}
C {lab_pin.sym} 540 5400 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {wide diode, low-Vdsat tail line vl} 610 5380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5400 0 0 {name=MNL
l=1u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 5370 0 1 {name=l193 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1020 5400 0 0 {name=l194 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 5430 0 1 {name=l195 sig_type=std_logic lab=fl}
C {lab_pin.sym} 1060 5400 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {n1 mirror, 20 uA} 1130 5380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5400 0 0 {name=MFLL
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 5370 0 1 {name=l197 sig_type=std_logic lab=fl}
C {lab_pin.sym} 1540 5400 0 0 {name=l198 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1580 5430 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 5400 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {footer at MFA density} 1650 5380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 5400 0 0 {name=MHT
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 5430 0 1 {name=l201 sig_type=std_logic lab=ht}
C {lab_pin.sym} 2060 5400 0 0 {name=l202 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2100 5370 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 5400 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {0.5 um per uA} 2170 5380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 5400 0 0 {name=MT
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 5430 0 1 {name=l205 sig_type=std_logic lab=tl}
C {lab_pin.sym} 2580 5400 0 0 {name=l206 sig_type=std_logic lab=vl}
C {lab_pin.sym} 2620 5370 0 1 {name=l207 sig_type=std_logic lab=ht}
C {lab_pin.sym} 2620 5400 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {twice MPL, 40 uA tail} 2690 5380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5660 0 0 {name=MIA
l=0.15u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 5690 0 1 {name=l209 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 5660 0 0 {name=l210 sig_type=std_logic lab=ro}
C {lab_pin.sym} 20 5630 0 1 {name=l211 sig_type=std_logic lab=tl}
C {lab_pin.sym} 20 5660 0 1 {name=l212 sig_type=std_logic lab=tl}
T {near weak inversion, short L for low Vt} 90 5640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5660 0 0 {name=MIB
l=0.15u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 5690 0 1 {name=l213 sig_type=std_logic lab=xb}
C {lab_pin.sym} 500 5660 0 0 {name=l214 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 5630 0 1 {name=l215 sig_type=std_logic lab=tl}
C {lab_pin.sym} 540 5660 0 1 {name=l216 sig_type=std_logic lab=tl}
T {same as MIA} 610 5640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5660 0 0 {name=MCA
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 5690 0 1 {name=l217 sig_type=std_logic lab=va}
C {lab_pin.sym} 1020 5660 0 0 {name=l218 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1060 5630 0 1 {name=l219 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1060 5660 0 1 {name=l220 sig_type=std_logic lab=xa}
T {cascode on rt, drives va} 1130 5640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5660 0 0 {name=MCB
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 5690 0 1 {name=l221 sig_type=std_logic lab=da}
C {lab_pin.sym} 1540 5660 0 0 {name=l222 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1580 5630 0 1 {name=l223 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 5660 0 1 {name=l224 sig_type=std_logic lab=xb}
T {same as MCA, feeds the diode} 1650 5640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 5660 0 0 {name=MDC
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 5630 0 1 {name=l225 sig_type=std_logic lab=da}
C {lab_pin.sym} 2060 5660 0 0 {name=l226 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2100 5690 0 1 {name=l227 sig_type=std_logic lab=dd}
C {lab_pin.sym} 2100 5660 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {long L, holds dd one Vgs below vc} 2170 5640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 5660 0 0 {name=MDA
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 5630 0 1 {name=l229 sig_type=std_logic lab=dd}
C {lab_pin.sym} 2580 5660 0 0 {name=l230 sig_type=std_logic lab=da}
C {lab_pin.sym} 2620 5690 0 1 {name=l231 sig_type=std_logic lab=fd}
C {lab_pin.sym} 2620 5660 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {weak inversion, drain near 0.1 V} 2690 5640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5920 0 0 {name=MLA
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 5890 0 1 {name=l233 sig_type=std_logic lab=dl}
C {lab_pin.sym} -20 5920 0 0 {name=l234 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 5950 0 1 {name=l235 sig_type=std_logic lab=fd}
C {lab_pin.sym} 20 5920 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {same as MDA} 90 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5920 0 0 {name=MFD
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 5890 0 1 {name=l237 sig_type=std_logic lab=fd}
C {lab_pin.sym} 500 5920 0 0 {name=l238 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 5950 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 5920 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {cuts the mirror in power-down} 610 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5920 0 0 {name=MHF
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 5950 0 1 {name=l241 sig_type=std_logic lab=hv}
C {lab_pin.sym} 1020 5920 0 0 {name=l242 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 5890 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 5920 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {0.5 um per uA} 1130 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5920 0 0 {name=MVF
l=0.5u
w=3.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 5950 0 1 {name=l245 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1540 5920 0 0 {name=l246 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1580 5890 0 1 {name=l247 sig_type=std_logic lab=hv}
C {lab_pin.sym} 1580 5920 0 1 {name=l248 sig_type=std_logic lab=VDD}
T {cascode bias, 4 uA from vl} 1650 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 5920 0 0 {name=MLC
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 5890 0 1 {name=l273 sig_type=std_logic lab=va}
C {lab_pin.sym} 2060 5920 0 0 {name=l274 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2100 5950 0 1 {name=l275 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2100 5920 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {same as MDC, dl follows dd} 2170 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 5920 0 0 {name=MZP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 5950 0 1 {name=l253 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2580 5920 0 0 {name=l254 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2620 5890 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 5920 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {VBP to VDD in power-down} 2690 5900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6180 0 0 {name=MBC
l=1u
w=3.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 6150 0 1 {name=l277 sig_type=std_logic lab=vc}
C {lab_pin.sym} -20 6180 0 0 {name=l278 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 6210 0 1 {name=l279 sig_type=std_logic lab=rc}
C {lab_pin.sym} 20 6180 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {MDC density, vc = Vgs + I RBC} 90 6160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 6180 0 0 {name=RBC
w=0.5e-6
l=40e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 6150 3 0 {name=l281 sig_type=std_logic lab=rc}
C {lab_pin.sym} 520 6210 1 0 {name=l282 sig_type=std_logic lab=fd}
T {20 kohm, sets dd near 0.1 V} 610 6160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 6180 0 0 {name=MHG
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 6210 0 1 {name=l283 sig_type=std_logic lab=hg}
C {lab_pin.sym} 1020 6180 0 0 {name=l284 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 6150 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 6180 0 1 {name=l286 sig_type=std_logic lab=VDD}
T {0.5 um per uA} 1130 6160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 6180 0 0 {name=MPG
l=0.5u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 6210 0 1 {name=l287 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1540 6180 0 0 {name=l288 sig_type=std_logic lab=vl}
C {lab_pin.sym} 1580 6150 0 1 {name=l289 sig_type=std_logic lab=hg}
C {lab_pin.sym} 1580 6180 0 1 {name=l290 sig_type=std_logic lab=VDD}
T {three times MPL, 60 uA} 1650 6160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 6180 0 0 {name=MNG
l=0.13u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 6150 0 1 {name=l291 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2060 6180 0 0 {name=l292 sig_type=std_logic lab=va}
C {lab_pin.sym} 2100 6210 0 1 {name=l293 sig_type=std_logic lab=fg}
C {lab_pin.sym} 2100 6180 0 1 {name=l294 sig_type=std_logic lab=VSS}
T {weak inversion, gain 2.9 at 0.06 V} 2170 6160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 6180 0 0 {name=MFG
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 6150 0 1 {name=l295 sig_type=std_logic lab=fg}
C {lab_pin.sym} 2580 6180 0 0 {name=l296 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2620 6210 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 6180 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {2 mV at most under MNG} 2690 6160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 6440 0 0 {name=CC
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 6410 3 0 {name=l299 sig_type=std_logic lab=cz}
C {lab_pin.sym} 0 6470 1 0 {name=l300 sig_type=std_logic lab=va}
T {Miller capacitor, about 1.35 pF} 90 6420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 520 6440 0 0 {name=RZ
w=1e-6
l=5.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 6410 3 0 {name=l301 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 6470 1 0 {name=l302 sig_type=std_logic lab=cz}
T {1.5 kohm, moves the zero left} 610 6420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 6440 0 0 {name=MZD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 6410 0 1 {name=l948 sig_type=std_logic lab=fd}
C {lab_pin.sym} 1020 6440 0 0 {name=l949 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 6470 0 1 {name=l950 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 6440 0 1 {name=l951 sig_type=std_logic lab=VSS}
T {fd and RBC to VSS in power-down, MZ1 size} 1130 6420 0 0 0.25 0.25 {}
T {----------------------------------------
Decoupling and wire loads
----------------------------------------} -40 6810 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 520 6960 0 0 {name=CBD
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 520 6930 3 0 {name=l259 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 520 6990 1 0 {name=l260 sig_type=std_logic lab=VSS}
T {filters MP4 and MR4 noise, about 1.3 pF} 610 6940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1040 6960 0 0 {name=CBF
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 6930 3 0 {name=l261 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1040 6990 1 0 {name=l262 sig_type=std_logic lab=VSS}
T {filters MPF noise, about 0.6 pF} 1130 6940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1560 6960 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1560 6930 3 0 {name=l263 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1560 6990 1 0 {name=l264 sig_type=std_logic lab=VSS}
T {estimated wire load} 1650 6940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2080 6960 0 0 {name=CWA model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2080 6930 3 0 {name=l265 sig_type=std_logic lab=VBA}
C {lab_pin.sym} 2080 6990 1 0 {name=l266 sig_type=std_logic lab=VSS}
T {estimated wire load} 2170 6940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2600 6960 0 0 {name=CWD model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 6930 3 0 {name=l267 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 2600 6990 1 0 {name=l268 sig_type=std_logic lab=VSS}
T {estimated wire load} 2690 6940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 7220 0 0 {name=CWF model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 7190 3 0 {name=l269 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 0 7250 1 0 {name=l270 sig_type=std_logic lab=VSS}
T {estimated wire load} 90 7200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 520 7220 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 7190 3 0 {name=l271 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 7250 1 0 {name=l272 sig_type=std_logic lab=VSS}
T {estimated wire load} 610 7200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2700 3250 0 0 {name=RR4
w=1e-6
l=1.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 3220 0 1 {name=l930 sig_type=std_logic lab=s4r}
C {lab_pin.sym} 2700 3280 0 1 {name=l931 sig_type=std_logic lab=VSS}
T {12 R_S4, M4's degeneration in the replica} 2770 3230 0 0 0.25 0.25 {}
