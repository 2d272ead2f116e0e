# ==============================================================================
# loop_mismatch.toml   sampled loop rows of the mismatch table cases
# ==============================================================================

[[spec]]
name    = "sat_low"
figure  = "loop.sat_margin_low_mv"
min     = 0
samples = 12
corners = ["ff_hot"]
reason  = "case"

[[spec]]
name    = "sat_high"
figure  = "loop.sat_margin_high_mv"
min     = 0
samples = 12
corners = ["ff_hot"]
reason  = "case"

[[spec]]
name    = "ugb_low"
figure  = "loop.ugb_min_ratio"
min     = 0.8
samples = 12
corners = ["ff_hot"]
reason  = "case"

[[spec]]
name    = "ugb_high"
figure  = "loop.ugb_max_ratio"
max     = 1.2
samples = 12
corners = ["ff_hot"]
reason  = "case"

[[spec]]
name    = "pm"
figure  = "loop.pm_min_deg"
min     = 55
samples = 12
corners = ["ff_hot"]
reason  = "case"

[[spec]]
name    = "gain"
figure  = "loop.gain_min_db"
min     = 40
samples = 12
corners = ["ff_hot"]
reason  = "case"
