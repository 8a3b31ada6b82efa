* piece_no_ground, hand-written: a pad with no VSS port
.subckt piece_no_ground S
C1 S untied_substrate 4f
.ends piece_no_ground
