* Resistor library with two sections
.lib typical
.include "typical.inc"
.endl typical

.lib slow
.include "slow.inc"
.endl slow
