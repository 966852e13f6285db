* Upper resistor of both sections
.subckt upper top bottom
R1 top bottom 1k
.ends upper
