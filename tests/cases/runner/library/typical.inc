* Lower resistor of the typical section
.include "shared/upper.inc"
.subckt lower top bottom
R1 top bottom 1k
.ends lower
