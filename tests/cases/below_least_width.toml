# ============================================================================
# below_least_width.toml  Design fixing a width below the kit's least
# ============================================================================

block  = "logpixel"
limits = "signoff/logpixel.limits.toml"

[device.MN2]
w = 0.2
l = 1.0
