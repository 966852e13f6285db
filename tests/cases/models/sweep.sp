* DC transfer sweep of ${cell} at ${corner}, with the kit models loaded as the test gives them
${models}
.include "${netlist}"
.temp ${temp}
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 num_threads=1

* Supplies and wells
VPWR vpwr 0 ${vdd}
VPB vpb 0 ${vdd}
VGND vgnd 0 0
VNB vnb 0 0

* Input
VA a 0 0

XDUT a vgnd vnb vpb vpwr y ${cell}

.control
pre_set strict_errorhandling
set wr_singlescale
set numdgt=12
dc VA 0 ${vdd} ${step}
wrdata sweep.txt v(y)
quit
.endc
.end
