* Behavioural OAI21 behind resistors, for the side vectors of the transient bench
* A second 10k path from n to Y conducts in proportion to v(C), so that input A
* with C low drives through one resistor and is slower than with C high.
.subckt stub_oai A B C VGND VNB VPB VPWR Y
B1 n VGND V = v(VPWR) / 2 * (1 - tanh((min(v(A), max(v(B), v(C))) - v(VPWR) / 2) / 0.002))
R1 n Y 10k
B2 n Y I = (v(n) - v(Y)) * v(C) / v(VPWR) / 10e3
.ends
