# Cell list of the square-law estimate tests' own project root
#
# The devices are ngspice level 1 models inside each netlist, so the
# square law holds exactly. The nfet and pfet entries only satisfy the
# catalogue and are not read by the estimate.

[cell.level1_inverter]
family = "hv"
kind = "inv"
supply = "5v0"
nfet = { model = "sky130_fd_pr__nfet_g5v0d10v5", w = 1.0, l = 1.0 }
pfet = { model = "sky130_fd_pr__pfet_g5v0d10v5", w = 1.0, l = 1.0 }
pins.A = { direction = "input" }
pins.Y = { direction = "output", function = "!A" }

[cell.level1_strong_pfet]
family = "hv"
kind = "inv"
supply = "5v0"
nfet = { model = "sky130_fd_pr__nfet_g5v0d10v5", w = 1.0, l = 1.0 }
pfet = { model = "sky130_fd_pr__pfet_g5v0d10v5", w = 2.0, l = 1.0 }
pins.A = { direction = "input" }
pins.Y = { direction = "output", function = "!A" }

[cell.level1_nand2]
family = "hv"
kind = "nand2"
supply = "5v0"
nfet = { model = "sky130_fd_pr__nfet_g5v0d10v5", w = 1.0, l = 1.0 }
pfet = { model = "sky130_fd_pr__pfet_g5v0d10v5", w = 1.0, l = 1.0 }
pins.A = { direction = "input" }
pins.B = { direction = "input" }
pins.Y = { direction = "output", function = "!(A&B)" }
