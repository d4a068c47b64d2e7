kind = "analog"
kit = "sky130"

[library]
cells = ["pfdcp"]
layout = "build/gds/pfdcp.gds"
schematic = "blocks/{cell}.sp"

[[bench]]
name = "cell"
command = "python3 -m benches.pfdcp_cell"
cell = ["pfdcp"]

[[spec]]
name = "balance"
figure = "cell.balance_ps"
max = 80
unit = "ps"
cell = "pfdcp"
about = "Cell alone: offset of zero net charge, magnitude"
