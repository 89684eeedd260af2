# ============================================================================
# table_bad_row.toml  Device table row without is_square
# ============================================================================

[[fit]]
kind   = "nfet_01v8"
length = 1.0
corner = "tt"
bias   = "sat"
n      = 1.4
vt0    = 0.6
