* Model library of the session stubs
.lib typical
.endl
