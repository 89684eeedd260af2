# ============================================================================
# table_bad_row.toml  Device table row without its shape weights
# ============================================================================

[model]
body          = 0.8
drain_nodes   = [0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1, 1.4, 1.98]
shape_centres = [-2, 1, 4, 8, 13, 19, 27, 37, 50]
shape_widths  = [1.5, 1.5, 2, 2.5, 3, 4, 5, 6, 8]
gate_range    = [-0.5, 1.98]
drain_max     = 1.98
body_max      = 1.6
off_drains    = [1, 1.4, 1.98]

[[fit]]
kind        = "nfet_01v8"
width       = 0.42
length      = 1
process     = "tt"
temp        = 27
log_is      = [-14.5, -14.5, -14.5, -14.5, -14.5, -14.5, -14.5, -14.5, -14.5, 0, 0, 0]
slope       = [1.4, 1.4, 1.4, 1.4, 1.4, 1.4, 1.4, 1.4, 1.4, 0, 0, 0]
threshold   = [0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0, 0, 0]
off_current = [1e-15, 1.2e-15, 1.5e-15]
