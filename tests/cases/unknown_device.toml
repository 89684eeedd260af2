# ============================================================================
# unknown_device.toml  Design fixing a device the block lacks
# ============================================================================

block  = "logpixel"
limits = "signoff/logpixel.limits.toml"

[device.MN9]
w = 1.0
l = 1.0
