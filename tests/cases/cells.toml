# ============================================================================
# cells.toml    line cell parameters for the tests
# ============================================================================
# Hand-written. Lengths in um.

[swcpw_w90]
length        = 250
signal_width  = 28
gap           = 21
ground_width  = 10
strip_length  = 1
strip_spacing = 3
strip_layer   = "Metal5"

[cpw_slit]
length        = 250
signal_width  = 35
gap           = 7.5
ground_width  = 20
slits         = true

[narrow]
length        = 100
signal_width  = 5
gap           = 2
ground_width  = 5
