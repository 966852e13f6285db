* Deck with a resistor short of a node and an unknown device
V1 in 0 1
R1 in
Q1 a b c d e f
.control
dc V1 0 1 0.5
wrdata out.txt v(in)
quit
.endc
.end
