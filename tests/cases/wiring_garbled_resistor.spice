* A resistor value that is not a number
* expect-fail
.subckt lna_core N
R1 N.t1 N.n1 1
R2 N.n1 N.t2 two
.ends
