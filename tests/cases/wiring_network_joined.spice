* Two terminals joined at one end: 0.5 ohm in parallel, then 2 ohm.
* Joining the other end instead gives 1.667 ohm.
* first N.t1 N.t2
* second N.t3
* expect 2.5 0.001
.subckt lna_core N
R1 N.t1 N.n1 1
R2 N.t2 N.n1 1
R3 N.n1 N.t3 2
.ends
