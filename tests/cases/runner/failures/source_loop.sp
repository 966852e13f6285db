* Divider with two ideal sources of different voltage on one node
V1 in 0 1
V2 in 0 2
R1 in out 1k
R2 out 0 1k
.control
dc V1 0 1 0.25
wrdata out.txt v(out)
quit
.endc
.end
