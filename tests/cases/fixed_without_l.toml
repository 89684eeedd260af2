# ============================================================================
# fixed_without_l.toml  Design fixing a width without a length
# ============================================================================

block  = "logpixel"
limits = "signoff/logpixel.limits.toml"

[device.CH]
w = 5.0
