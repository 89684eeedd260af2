block  = "logpixel"
limits = "signoff/logpixel.limits.toml"

[targets]
swing_goal = 0.3
