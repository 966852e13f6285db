* Divider whose sweep loses its solution past V1 = 0.5
* B1 asks for v(n) = v(n)^2 + v(in)/2, which has no real root once v(in) > 0.5.
V1 in 0 1
R1 in out 1k
R2 out 0 1k
B1 n 0 V = v(n)*v(n) + 0.5*v(in)
R3 n 0 1k
.control
dc V1 0 1 0.25
wrdata out.txt v(out)
quit
.endc
.end
