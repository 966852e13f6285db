* Inverter clamped by a diode of a model that no file defines
.subckt stub_inverter A VGND VNB VPB VPWR Y
B1 Y VGND V = v(VPWR) / 2 * (1 - tanh((v(A) - v(VPWR) / 2) / 0.02))
D1 VGND Y absent_diode
.ends
