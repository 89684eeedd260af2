# ============================================================================
# cornerless.limits.toml  Limits with no corner
# ============================================================================

kind = "analog"
kit  = "sky130"
