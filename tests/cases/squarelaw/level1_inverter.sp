* Square-law inverter of the estimate tests
* kn = kp = 40 uA/V^2 and VTn = abs(VTp) = 0.75 V, the symmetric inverter of
* Digital Integrated Circuits, chapter 3, section 3.3.2. The models' nominal
* temperature is the corner's 25 C, so that ngspice does not scale KP and VTO.
.subckt level1_inverter A VGND VNB VPB VPWR Y
.model nsquare nmos level=1 vto=0.75 kp=40u lambda=0 gamma=0 tnom=25
.model psquare pmos level=1 vto=-0.75 kp=40u lambda=0 gamma=0 tnom=25
MN0 Y A VGND VNB nsquare w=1u l=1u
MP0 Y A VPWR VPB psquare w=1u l=1u
.ends level1_inverter
