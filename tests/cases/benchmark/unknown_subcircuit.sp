* Divider whose lower half is an instance of a subcircuit that is never defined
.options num_threads=1
V1 in 0 1
R1 in out 1k
XL out 0 absent_cell
.end
