# ==============================================================================
# crossings.toml   rows and corners of the crossing table cases
# ==============================================================================

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 85
res     = "bcs"

[[corner]]
name    = "ss_bcs_1v08"
process = "ss"
vdd     = 1.08
temp    = 0
res     = "bcs"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_min_deg"
min    = 55
unit   = "deg"

[[spec]]
name   = "settle_fall"
figure = "settle.fall_us"
max    = 3
unit   = "us"

[[spec]]
name    = "settle_fall_mismatch"
figure  = "settle.fall_us"
max     = 2
samples = 12
corners = ["ff_hot"]
reason  = "left out of the crossing table"
