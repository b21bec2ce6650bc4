# ============================================================================
# datasheet_limits.toml   rows and corners of the datasheet test run
# ============================================================================
kind = "models"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27
params  = { vddd = 1.2 }

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.0
temp    = 105
res     = "wcs"
params  = { vddd = 1.08 }

[[spec]]
name    = "dnl"
about   = "Worst DNL, high range"
figure  = "linearity.dnl_max_lsb"
max     = 1.0
unit    = "LSB"

[[spec]]
name   = "glitch"
about  = "Glitch energy at the major carry"
figure = "glitch.glitch_pvs"
max    = 5.0
unit   = "pV*s"

[[spec]]
name   = "sfdr_hi"
about  = "SFDR near 10 MHz, high range"
figure = "model.sfdr_hi_db"
min    = 52.0
unit   = "dB"

[[spec]]
name    = "glitch_stretch"
about   = "Glitch energy at the major carry, stretch"
figure  = "glitch.glitch_pvs"
max     = 2.0
unit    = "pV*s"
stretch = true
