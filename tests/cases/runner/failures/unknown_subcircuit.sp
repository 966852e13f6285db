* Divider with an instance of a subcircuit that is never defined
V1 in 0 1
R1 in out 1k
R2 out 0 1k
X1 in out absent_cell
.control
dc V1 0 1 0.25
wrdata out.txt v(out)
quit
.endc
.end
