* stage.spice    Schematic of the stage in noise_contributors_extracted
.subckt stage in
xra  in   mid  unit r=100
xrb  mid  0    unit r=100
.ends
