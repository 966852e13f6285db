* Pin capacitance ramps of ${cell} at ${corner}
* Each run sets the ramp of every input by alter, so that the models load
* once for every pin and edge of the cell.
${models}
.include "${netlist}"
.temp ${temp}
.options reltol=${reltol} vntol=${vntol} abstol=${abstol} num_threads=1

* Supplies and wells
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0

* Inputs, with the output left unloaded
${inputs}

XDUT ${nodes} ${cell}

.control
* Make a run that fails to converge end ngspice with status 1
pre_set strict_errorhandling
set wr_singlescale
set numdgt=12
${analyses}
quit
.endc
.end
