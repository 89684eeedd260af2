block  = "logpixel"
limits = "signoff/logpixel.limits.toml"

[device.CH]
w = 5.0
