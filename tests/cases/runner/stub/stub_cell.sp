* Stub cell whose output has no DC solution once A passes 0.5 V
.subckt stub_cell A VGND VNB VPB VPWR Y
R1 VPWR Y 1k
R2 Y VGND 1k
B1 n VGND V = v(n)*v(n) + 0.5*v(A)
R3 n VGND 1k
.ends
