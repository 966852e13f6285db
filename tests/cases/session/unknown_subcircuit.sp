* Inverter built on a subcircuit that no file defines
.subckt stub_inverter A VGND VNB VPB VPWR Y
XCORE A Y VGND VPWR absent_core
.ends
