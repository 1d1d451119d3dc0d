# wu_srst probe: how the logic, liberty and arcs checks treat an inout rail
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["tests/cases/srst_probe/wu_srst_probe.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
lib = ["tests/cases/srst_probe/wu_srst_probe.lib"]

[library]
cells = ["wu_srst"]
schematic = "cells/{cell}/{cell}.cdl"
verilog = "tests/cases/srst_probe/{cell}.v"
