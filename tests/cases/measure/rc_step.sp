* RC net of Digital Integrated Circuits, Example 3.3, driven by a rising and a falling step
.options num_threads=1

* Rising step into the first net
Vrise in_rise 0 PWL(0 0 1n 0 1.000001n 1.8)
Rrise in_rise out_rise 10k
Crise out_rise 0 100f

* Falling step into the second net
Vfall in_fall 0 PWL(0 1.8 1n 1.8 1.000001n 0)
Rfall in_fall out_fall 10k
Cfall out_fall 0 100f

.control
set wr_singlescale
set numdgt=12
tran 1p 12n 0 1p
wrdata rc.txt v(in_rise) v(out_rise) v(in_fall) v(out_fall)
quit
.endc
.end
