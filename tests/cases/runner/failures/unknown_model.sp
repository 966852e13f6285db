* Divider with a diode of a model that is never defined
V1 in 0 1
R1 in out 1k
R2 out 0 1k
D1 out 0 absent_diode
.control
dc V1 0 1 0.25
wrdata out.txt v(out)
quit
.endc
.end
