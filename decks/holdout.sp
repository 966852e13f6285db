* DC holdout sweeps of ${cell} input ${pin} at ${corner}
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

.control
* Make a sweep that fails to converge end ngspice with status 1
pre_set strict_errorhandling
set wr_singlescale
set numdgt=12
${analyses}
quit
.endc
.end
