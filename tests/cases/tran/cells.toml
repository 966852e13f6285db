# Cell list of the transient bench tests' own project root
[cell.stub_rc]
family = "own"
kind = "inv"
supply = "1v8"
nfet = { model = "sky130_fd_pr__nfet_01v8", w = 0.65, l = 0.15 }
pfet = { model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.30, l = 0.15 }
pins.A = { direction = "input" }
pins.Y = { direction = "output", function = "!A" }

[cell.stub_nand]
family = "own"
kind = "nand2"
supply = "1v8"
nfet = { model = "sky130_fd_pr__nfet_01v8", w = 0.65, l = 0.15 }
pfet = { model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.30, l = 0.15 }
pins.A = { direction = "input" }
pins.B = { direction = "input" }
pins.Y = { direction = "output", function = "!(A&B)" }
