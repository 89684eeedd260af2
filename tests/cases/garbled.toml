# ============================================================================
# garbled.toml  Deliberately broken TOML for the input tests
# ============================================================================

block = "logpixel
limits = [
