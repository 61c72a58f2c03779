* unit.cir    Resistor cell standing in for a kit device
.subckt unit a b r=100
r1 a b {r} temp=-10.15
.ends unit
