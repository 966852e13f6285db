* Divider with a device line that names no model
V1 in 0 1
R1 in out 1k
R2 out 0 1k
Q1 a b c d e f
.control
dc V1 0 1 0.25
wrdata out.txt v(out)
quit
.endc
.end
