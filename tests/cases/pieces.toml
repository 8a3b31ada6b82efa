# ============================================================================
# pieces.toml    bend and tee parameters for the tests
# ============================================================================
# Hand-written. Lengths in um. The first three are the library's cells.

[bend_series]
arms          = [100, 100]
signal_width  = 110.5
gap           = 22.25
ground_width  = 12.5
strip_length  = 1.64
strip_spacing = 1.64
strip_layer   = "TopMetal1"
slits         = true
ties          = 2
tie_width     = 2

[bend_stub]
arms          = [75, 75]
signal_width  = 77.5
gap           = 18.75
ground_width  = 10
strip_length  = 1.64
strip_spacing = 1.64
strip_layer   = "TopMetal1"
slits         = true
ties          = 2
tie_width     = 2

[tee_series_stub]
arms              = [75, 75, 100]
signal_width      = 110.5
gap               = 22.25
ground_width      = 12.5
stub_signal_width = 77.5
stub_gap          = 18.75
stub_ground_width = 10
strip_length      = 1.64
strip_spacing     = 1.64
strip_layer       = "TopMetal1"
slits             = true
ties              = 2
tie_width         = 2

[bend_narrow]
arms          = [40, 45]
signal_width  = 20
gap           = 10
ground_width  = 10
strip_length  = 1.64
strip_spacing = 3.36
strip_layer   = "TopMetal1"
ties          = 1
tie_width     = 2
