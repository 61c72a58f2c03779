v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 0 -120 0 {}
L 4 120 -60 140 -60 {}
L 4 120 -30 140 -30 {}
L 4 120 0 140 0 {}
L 4 120 30 140 30 {}
L 4 120 60 140 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=EN dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=VB1 dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=VBA dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=VBD dir=out}
B 5 137.5 27.5 142.5 32.5 {name=VBF dir=out}
B 5 137.5 57.5 142.5 62.5 {name=VBP dir=out}
T {================================================
lna_bias.sym    symbol of the LNA bias cell
================================================} -120 -200 0 0 0.2 0.2 {hide=instance}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 78 0 0 0.2 0.2 {}
T {EN} -115 -8 0 0 0.2 0.2 {}
T {VB1} 80 -68 0 0 0.2 0.2 {}
T {VBA} 80 -38 0 0 0.2 0.2 {}
T {VBD} 80 -8 0 0 0.2 0.2 {}
T {VBF} 80 22 0 0 0.2 0.2 {}
T {VBP} 80 52 0 0 0.2 0.2 {}
