* Behavioural NAND2 behind a resistor, for the side inputs of the transient bench
* The output falls only while both inputs are high, so each arc needs its side input at VDD.
.subckt stub_nand A B VGND VNB VPB VPWR Y
B1 n VGND V = v(VPWR) / 2 * (1 - tanh((min(v(A), v(B)) - v(VPWR) / 2) / 0.002))
R1 n Y 10k
.ends
