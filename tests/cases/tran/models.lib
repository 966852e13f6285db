* Model library of the transient stubs
.lib typical
.endl
