* Square-law inverter of the estimate tests with kp = 2 kn
* The pfet is two parallel instances of the inverter's pfet.
.subckt level1_strong_pfet A VGND VNB VPB VPWR Y
.model nsquare nmos level=1 vto=0.75 kp=40u lambda=0 gamma=0 tnom=25
.model psquare pmos level=1 vto=-0.75 kp=40u lambda=0 gamma=0 tnom=25
MN0 Y A VGND VNB nsquare w=1u l=1u
MP0 Y A VPWR VPB psquare w=1u l=1u
MP1 Y A VPWR VPB psquare w=1u l=1u
.ends level1_strong_pfet
