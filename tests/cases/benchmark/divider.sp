* Divider whose lower half comes from the runner tests
.include "{include}"
.options num_threads=1
V1 in 0 1
R1 in out 1k
XL out 0 lower
.end
