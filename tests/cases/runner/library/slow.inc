* Lower resistor of the slow section
.include "shared/upper.inc"
.subckt lower top bottom
R1 top bottom 3k
.ends lower
