# A small locked file: three kinds of limit, a stretch row and a row whose bench is not built
kind = "models"
kit = "sky130"

[[spec]]
name = "spe"
figure = "pfdcp.spe_ps"
max = 80
unit = "ps"
about = "Static phase error, magnitude, before any trim"

[[spec]]
name = "spe_tight"
figure = "pfdcp.spe_ps"
max = 40
unit = "ps"
stretch = true
about = "Static phase error (stretch)"

[[spec]]
name = "duty"
figure = "outbuf.duty_pct"
min = 45
max = 55
unit = "%"
about = "Output duty cycle"

[[spec]]
name = "duty_mismatch"
figure = "outbuf.duty_pct"
min = 45
max = 55
unit = "%"
samples = 12
about = "Output duty cycle under mismatch, every sample at every corner"

[[spec]]
name = "monitor_low"
figure = "dutymon.trip_lo_pct"
min = 40.5
max = 43.5
unit = "%"
about = "Monitor's lower trip point under mismatch"

[[spec]]
name = "bw_low"
figure = "model.bw_min_mhz"
min = 1.2
unit = "MHz"
at = {fref = [98e6, 102e6]}
about = "Least loop bandwidth over every band"
