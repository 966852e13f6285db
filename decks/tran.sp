* Transient circuit of ${cell} input ${pin} to output ${output} at ${corner}
* The bench loads it into one ngspice session and sets each grid point by
* alterparam and reset. Every level and time of the input ramp is a parameter.
${models}
.include "${netlist}"
.temp ${temp}
.options num_threads=1
${step_options}

* Grid point
.param start_level=0 end_level=${vdd} ramp_start=${ramp_start} ramp_time=1e-11 load=1e-15
${side_parameters}

* Supplies and wells
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0

* Inputs
${inputs}

* Load
CLOAD ${output_node} 0 {load}

XDUT ${nodes} ${cell}
.end
