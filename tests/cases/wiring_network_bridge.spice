* Unbalanced bridge, no series or parallel reduction: 1.4 ohm from A to B.
* A stub to N.n9 carries no current.
* first N.t1
* second N.t2
* expect 1.4 0.001
.subckt lna_core N
R1 N.t1 N.n1 1
R2 N.t1 N.n2 2
R3 N.n1 N.t2 2
R4 N.n2 N.t2 1
R5 N.n1 N.n2 1
R6 N.n2 N.n9 5
.ends
