include = "signoff/locked_rows.toml"

[library]
cells = ["pfd", "pfdcp", "outbuf", "vco"]
schematic = "blocks/{cell}.sp"

[[cell]]
name = "pfdcp"
layout = "build/gds/pfdcp.gds"
extracted = "build/extracted/pfdcp_merged.spice"

[[bench]]
name = "pfdcp"
command = "python3 -m benches.pfdcp"
cell = ["pfd", "pfdcp", "vco"]

[[bench]]
name = "outbuf"
command = "python3 -m benches.outbuf"
cell = ["outbuf", "vco"]

[[bench]]
name = "model"
command = "python3 -m benches.model"
cell = ["pfd", "pfdcp", "outbuf", "vco"]

[[bench]]
name = "flow"
command = "python3 -m benches.flow"
no_corners = "the flow times its own slow and fast Liberty corners"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Worst setup slack after routing, slow and fast corners"

[[spec]]
name = "drift_window"
figure = "outbuf.window_margin_min_v"
min = 0
unit = "V"
about = "Least margin to the control window"
