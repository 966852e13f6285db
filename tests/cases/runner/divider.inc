* Lower resistor of the divider
.subckt lower top bottom
R1 top bottom 1k
.ends lower
