* A path end without a terminal must fail, never read 0 ohm.
* first N.t1
* second
* expect-fail
.subckt lna_core N
R1 N.t1 N.n1 1
.ends
