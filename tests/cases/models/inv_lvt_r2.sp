* Low-threshold inverter of the model section tests, written for them until the catalogue holds an lvt cell
* inv_lvt_r2: inv, nfet sky130_fd_pr__nfet_01v8_lvt 0.65/0.15, pfet sky130_fd_pr__pfet_01v8_lvt 1.3/0.35 (W/L in um)
.subckt inv_lvt_r2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35
.ends inv_lvt_r2
