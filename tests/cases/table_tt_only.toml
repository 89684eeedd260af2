# ============================================================================
# table_tt_only.toml  Device table with one tt fit
# ============================================================================

[[fit]]
kind      = "nfet_01v8"
length    = 1.0
corner    = "tt"
bias      = "sat"
is_square = 7e-7
n         = 1.4
vt0       = 0.6
