* Square-law device points of ${cell} input ${pin} at ${corner}
* A source holds the output at one rail, so that only the network pulling
* towards the other rail carries current.
${models}
.include "${netlist}"
.temp ${temp}
.options reltol=${reltol} vntol=${vntol} abstol=${abstol} num_threads=1

* Supplies and wells
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0

* Inputs and the held output
${inputs}
${held}

XDUT ${nodes} ${cell}

.control
* Make a failed operating point end ngspice with status 1
pre_set strict_errorhandling
set wr_singlescale
set numdgt=12
${analyses}
quit
.endc
.end
