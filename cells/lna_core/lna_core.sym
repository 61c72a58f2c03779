v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* lna_core.sym    symbol of the noise-cancelling LNA core
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -130 160 -130 {}
L 4 160 -130 160 130 {}
L 4 160 130 -160 130 {}
L 4 -160 130 -160 -130 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -202.5 -102.5 -197.5 -97.5 {name=RF_IN dir=in}
B 5 197.5 -102.5 202.5 -97.5 {name=RF_OUT dir=out}
B 5 -202.5 -72.5 -197.5 -67.5 {name=EN dir=in}
B 5 -202.5 -42.5 -197.5 -37.5 {name=SETTLE dir=in}
B 5 -202.5 -12.5 -197.5 -7.5 {name=VB1 dir=in}
B 5 -202.5 17.5 -197.5 22.5 {name=VBA dir=in}
B 5 -202.5 47.5 -197.5 52.5 {name=VBD dir=in}
B 5 -202.5 77.5 -197.5 82.5 {name=VBF dir=in}
B 5 -202.5 107.5 -197.5 112.5 {name=VBP dir=in}
L 4 0 -160 0 -130 {}
T {VDD} 5 -125 0 0 0.2 0.2 {}
L 4 0 130 0 160 {}
T {VSS} 5 113 0 0 0.2 0.2 {}
L 4 -200 -100 -160 -100 {}
T {RF_IN} -155 -106 0 0 0.2 0.2 {}
L 4 160 -100 200 -100 {}
T {RF_OUT} 155 -106 0 1 0.2 0.2 {}
L 4 -200 -70 -160 -70 {}
T {EN} -155 -76 0 0 0.2 0.2 {}
L 4 -200 -40 -160 -40 {}
T {SETTLE} -155 -46 0 0 0.2 0.2 {}
L 4 -200 -10 -160 -10 {}
T {VB1} -155 -16 0 0 0.2 0.2 {}
L 4 -200 20 -160 20 {}
T {VBA} -155 14 0 0 0.2 0.2 {}
L 4 -200 50 -160 50 {}
T {VBD} -155 44 0 0 0.2 0.2 {}
L 4 -200 80 -160 80 {}
T {VBF} -155 74 0 0 0.2 0.2 {}
L 4 -200 110 -160 110 {}
T {VBP} -155 104 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 165 -160 0 0 0.2 0.2 {}
