* Library with a typical section only
.lib typical
R3 out 0 1meg
.endl
