* Made-up two-input cell for the capacitance tests, Y = !(A & B)
.subckt nand2_test A B VGND VNB VPB VPWR Y
XMN0 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends nand2_test
