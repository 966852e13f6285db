* Model library of the stub cell
.lib typical
.endl
