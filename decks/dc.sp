* DC transfer circuit of ${cell} input ${pin} at ${corner}
* The bench loads it into one ngspice session and sends its sweeps as commands.
${models}
.include "${netlist}"
.temp ${temp}
.options reltol=${reltol} vntol=${vntol} abstol=${abstol} num_threads=1

* Supplies and wells
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0

* Inputs
${inputs}

XDUT ${nodes} ${cell}
.end
