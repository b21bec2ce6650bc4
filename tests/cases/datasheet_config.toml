# ============================================================================
# datasheet_config.toml   configuration of the datasheet test run
# ============================================================================
include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"

[[bench]]
name = "glitch"
deck = "benches/glitch.sp"

[[spec]]
name   = "skew_bit6"
about  = "Switching of bit 6 against bit 9 at the major carry"
figure = "glitch.skew_bit6_ps"
min    = -5.0
max    = 5.0
unit   = "ps"

[[spec]]
name    = "glitch_mismatch"
about   = "Glitch energy at the major carry with mismatch"
figure  = "glitch.glitch_pvs"
max     = 5.0
unit    = "pV*s"
