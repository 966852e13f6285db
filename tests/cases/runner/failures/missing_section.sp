* Divider that reads a section that its library lacks
.lib "{folder}/sections.lib" fast
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
dc V1 0 1 0.25
wrdata out.txt v(out)
quit
.endc
.end
