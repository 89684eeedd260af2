# ============================================================================
# unknown_key.toml  Design with an unknown target
# ============================================================================

block  = "logpixel"
limits = "signoff/logpixel.limits.toml"

[targets]
swing_goal = 0.3
