# ============================================================================
# text_target.toml  Design with a target given as text
# ============================================================================

block  = "logpixel"
limits = "signoff/logpixel.limits.toml"

[targets]
load_ic_max = "0.1"
