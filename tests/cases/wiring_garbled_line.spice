* A line that is no device, resistor or capacitor
* expect-fail
.subckt lna_core N
R1 N.t1 N.n1 1
L1 N.n1 N.t2 1n
.ends
