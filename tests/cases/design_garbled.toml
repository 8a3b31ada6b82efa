# ============================================================================
# design_garbled.toml    a design file cut short inside a table
# ============================================================================

[section.series]
cell = "swcpw_tm1_s110_l250"

[[piece]]
name    = "TL_c"
kind    = "line
