* The two ends are on separate pieces of metal, so no figure may be given.
* first N.t1
* second N.t2
* expect-fail
.subckt lna_core N
R1 N.t1 N.n1 1
R2 N.n2 N.t2 1
.ends
