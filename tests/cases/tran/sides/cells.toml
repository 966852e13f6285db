# Cell list of the transient bench tests of side vectors
#
# Own cells take only the kinds inv, nand2 and nor2, so the three-input stub
# is listed as a nand2. No test that uses this list reads its area or kit grid.
[cell.stub_oai]
family = "own"
kind = "nand2"
supply = "1v8"
nfet = { model = "sky130_fd_pr__nfet_01v8", w = 0.65, l = 0.15 }
pfet = { model = "sky130_fd_pr__pfet_01v8_hvt", w = 1.30, l = 0.15 }
pins.A = { direction = "input" }
pins.B = { direction = "input" }
pins.C = { direction = "input" }
pins.Y = { direction = "output", function = "!(A&(B|C))" }
