* Square-law NAND2 of the estimate tests
* Each device is the inverter's, with series nfets and parallel pfets.
.subckt level1_nand2 A B VGND VNB VPB VPWR Y
.model nsquare nmos level=1 vto=0.75 kp=40u lambda=0 gamma=0 tnom=25
.model psquare pmos level=1 vto=-0.75 kp=40u lambda=0 gamma=0 tnom=25
MN0 Y A MID VNB nsquare w=1u l=1u
MN1 MID B VGND VNB nsquare w=1u l=1u
MP0 Y A VPWR VPB psquare w=1u l=1u
MP1 Y B VPWR VPB psquare w=1u l=1u
.ends level1_nand2
