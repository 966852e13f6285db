* Transient circuit of ${cell} input ${pin} to output ${output} at ${corner}
* The bench loads it into one ngspice session and sets each grid point by
* alter on the input sources and the load. The values below stand until the
* first alter replaces them.
${models}
.include "${netlist}"
.temp ${temp}
.options num_threads=1
${step_options}

* Supplies and wells
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0

* Inputs
${inputs}

* Load
CLOAD ${output_node} 0 1e-15

XDUT ${nodes} ${cell}
.end
