# piece_table.toml, hand-written table of two ports for the table reader's tests

[[piece]]
cell           = "piece_two_ports"
kind           = "dc_pads"
port           = "A"
halo_um        = 50
pex_direct     = 15
pex_strips     = 2
pex_ground     = 12
pex_substrate  = 4
pex_others     = 1
full_ground    = 12
full_substrate = 4
full_others    = 1

[[piece]]
cell           = "piece_two_ports"
kind           = "dc_pads"
port           = "B"
halo_um        = 50
pex_direct     = 8
pex_strips     = 0
pex_ground     = 7
pex_substrate  = 0
pex_others     = 1
full_ground    = 7
full_substrate = 0
full_others    = 1
