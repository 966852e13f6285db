* Direct deck of sky130_fd_sc_hd__a21oi_2 input B1 to output Y
* The hand check writes one deck for each side vector and input edge and
* measures it with ngspice's own .meas, apart from the transient bench.
.lib "${models}" tt
.include "${netlist}"
.temp 25
.options num_threads=1

* Supplies and wells
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0

* Side inputs at DC
VA1 a1 0 ${a1}
VA2 a2 0 ${a2}

* Straight ramp on B1
VB1 b1 0 pwl(0 ${start_level} ${ramp_start} ${start_level} ${ramp_end} ${end_level})

* Load
CLOAD y 0 ${load}

XDUT a1 a2 b1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__a21oi_2

.tran ${time_step} ${stop} 0 ${time_step}

* Delay, output slew and the output level at the stop
.meas tran delay TRIG v(b1) VAL=${input_level} ${input_edge}=1 TARG v(y) VAL=${output_level} ${output_edge}=1
.meas tran slew TRIG v(y) VAL=${slew_from} ${output_edge}=1 TARG v(y) VAL=${slew_to} ${output_edge}=1
.meas tran final FIND v(y) AT=${stop}
.end
