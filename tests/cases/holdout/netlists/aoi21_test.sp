* Made-up three-input cell for the holdout tests, Y = !((A1 & A2) | B1); the tests read only its port order
.subckt aoi21_test A1 A2 B1 VGND VNB VPB VPWR Y
XMN0 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP1 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
XMP2 Y B1 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15
.ends aoi21_test
