block  = "logpixel"
limits = "signoff/logpixel.limits.toml"

[targets]
load_ic_max = "0.1"
