# ============================================================================
# table_detector.toml  Device table with one photodetector entry at tt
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
shape       = [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
off_current = [1e-15, 1.2e-15, 1.5e-15]

[[detector]]
corner           = "tt"
width            = 4
length           = 4
temp             = 27
vpd              = 1.8
drain            = 0.4
junction_current = 2.55523e-15
junction_slope   = 1.36333
dark_current     = 4.68721e-15
channel_current  = 2.49446e-21
channel_slope    = 0.601393
channel_rolloff  = 29.6943
well_error       = 5.34e-05
load_error       = 0.000995
photocurrent     = [0, 1e-12, 1e-09, 1e-06]
well_drop        = [0.036632, 0.210756, 0.454086, 0.697725]
load_current     = [4.68722e-15, 1.00519e-12, 1.02513e-09, 1.0406e-06]
supply_current   = [4.69763e-15, 1.0052e-12, 1.02513e-09, 1.0406e-06]
