* Behavioural inverter of the session tests
* Its 20 mV transition is steep enough that the bench refines VIL and VIH twice.
.subckt stub_inverter A VGND VNB VPB VPWR Y
B1 Y VGND V = v(VPWR) / 2 * (1 - tanh((v(A) - v(VPWR) / 2) / 0.02))
.ends
