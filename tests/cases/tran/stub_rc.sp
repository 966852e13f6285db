* Behavioural inverter behind a resistor, for hand calculations of the transient bench
* The source switches within a few millivolts of VDD/2, so the output is a plain
* RC step from the input's 50% crossing: delay R C ln 2, 20 to 80% transition R C ln 4.
.subckt stub_rc A VGND VNB VPB VPWR Y
B1 n VGND V = v(VPWR) / 2 * (1 - tanh((v(A) - v(VPWR) / 2) / 0.002))
R1 n Y 10k
.ends
